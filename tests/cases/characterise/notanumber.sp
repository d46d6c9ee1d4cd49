* deck that prints a value that is not a number
VD d 0 0.9
R1 d 0 1k
.control
op
echo ratio = nan
.endc
.end
