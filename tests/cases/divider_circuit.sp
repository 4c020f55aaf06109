divider for the ngspice session
v1 top 0 1.8
r1 top mid 1k
r2 mid 0 3k
.end
