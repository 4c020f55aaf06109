divider for the ngspice wrapper
v1 top 0 1.8
r1 top mid 1k
r2 mid 0 3k
.control
set num_threads=1
op
let mid = v(mid)
echo result mid $&mid
.endc
.end
