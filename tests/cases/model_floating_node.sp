Khamix model test: a node held only by capacitors, so that the operating point fails
v1 a 0 1
r1 a 0 1k
c1 b c 1p
c2 c 0 1p

.control
set num_threads=1
op
wrdata out.txt v(b)
.endc
.end
