* The SPICE twin of tiny.spef: 5 um of Metal2 between the driver pin and the receiver.
.subckt tiny drv rcv1
R1 drv rcv1 2.575
C1 drv 0 0.2325f
C2 rcv1 0 0.2325f
.ends tiny
