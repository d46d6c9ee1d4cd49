* deck that solves but prints no value
VD d 0 0.9
R1 d 0 1k
.control
op
.endc
.end
