* broken deck: a device whose model does not exist
VD d 0 0.9
X1 d d 0 0 nodevice_model W=1 L=1
.control
op
print i(vd)
.endc
.end
