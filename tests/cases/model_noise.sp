Khamix model test: resistor divider with a subcircuit branch, one noise point
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 3k
xbranch out 0 branch

.subckt branch top bottom
r3 top mid 1k
r4 mid bottom 2k
.ends branch

.control
set num_threads=1
noise v(out) vin lin 1 1e6 1e6 1
print all > noise.txt
.endc
.end
