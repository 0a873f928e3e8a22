Khamix model test: an instance of a subcircuit that is not defined
v1 a 0 1
x1 a 0 nosuch

.control
set num_threads=1
op
.endc
.end
