Garbled bench: a subcircuit that no file defines

Vsupply vdd 0 1.8
xdut vdd out nosuchcell
.meas tran delay_ps param=1
.control
run
quit
.endc
.end
