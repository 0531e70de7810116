two edges: a START and a STOP pulse 137 ps apart, for the raw-file and interval tests
* Plain ngspice, no kit: two ideal pulse trains through RC edges, written to a binary raw file.
vstart start 0 pulse(0 1.2 1n 40p 40p 2n 4n)
vstop stop 0 pulse(0 1.2 1.137n 40p 40p 2n 4n)
.tran 5p 9n
.control
run
write $RAWFILE v(start) v(stop)
.endc
.end
