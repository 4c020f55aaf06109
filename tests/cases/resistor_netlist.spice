* stand-in cells file for the trim command's error paths
.subckt fantrace_spare a b
r1 a b 1k
.ends
