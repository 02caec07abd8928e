Drive of one nfet_01v8 and one pfet_01v8, W 1 um, L 0.15 um, |Vgs| = |Vds| = 1.8 V, 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vdn dn 0 1.8
Vgn gn 0 1.8
Vsn sn 0 0
xn dn gn sn sn sky130_fd_pr__nfet_01v8 w=1 l=0.15

Vdp dp 0 0
Vgp gp 0 0
Vsp sp 0 1.8
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15

.control
set num_threads=1
op
let in_ua = -i(Vdn) / 1e-6
let ip_ua = i(Vdp) / 1e-6
echo "result nmos_ua $&in_ua pmos_ua $&ip_ua"
quit
.endc
.end
