* deck with a syntax error
v1 a 0 dc abc
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
