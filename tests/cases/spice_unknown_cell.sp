Unknown cell
x1 a 0 igm_nocell
r1 a 0 1k
.control
op
print v(a)
.endc
.end
