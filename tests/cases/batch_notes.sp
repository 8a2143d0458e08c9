* batch_notes: figures on stdout with ngspice's complaints on stderr between them
v1 a 0 1
r1 a 0 1k
.control
op
echo "first = 1"
print v(nosuch)
echo "second = 2"
print v(stillnosuch)
echo "third = 3"
.endc
.end
