One input unit at 3 uA for the fit tests, written by hand
* The unit is diode-connected on an ideal current source, with source and body at 0.
* laura::ngspice::compose sets vdd, so the deck declares it although nothing here uses it.
.param vdd=1.8

idrain 0 drain 3u
x1 drain drain 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2

.control
op
print @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[id]
.endc
.end
