Current of the I0 nMOS stack at two sizes: 3 / 0.15 um as first drawn, 8 / 0.5 um as resized

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62

* top device gated by CLK at VDD, bottom by the input at 0.9 V, drain held at VDD/2
Vclock clk 0 {vdd}
Vin in 0 0.9
Vshort_d d_short 0 {vdd/2}
Vlong_d d_long 0 {vdd/2}
xshort_top d_short clk mid_short 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
xshort_bottom mid_short in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2
xlong_top d_long clk mid_long 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
xlong_bottom mid_long in 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4

.control
set num_threads=1
op
let short_ua = -i(Vshort_d)/1e-6
let long_ua = -i(Vlong_d)/1e-6
echo "result short_ua $&short_ua long_ua $&long_ua"
quit
.endc
.end
