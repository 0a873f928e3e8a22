Khamix model test: a saved vector that does not exist
v1 a 0 1
r1 a 0 1k

.control
set num_threads=1
op
wrdata out.txt v(nowhere)
.endc
.end
