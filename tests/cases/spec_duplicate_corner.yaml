# The same corner name twice.
kit: sky130
topology: nand2_comparator
supply: 1.8 V
common_mode: 0.9 V
common_mode_range: [0.7 V, 1.1 V]
load: 10 fF
column: 200 fF
delay_input: 10 mV
clock_rate: 500 MHz
phases: {evaluate: 0.5 ns, overlap: 50 ps, hold: 0.45 ns, reset: 1.0 ns, edge: 20 ps}
margin: 0.1
corners:
  - {name: tt_27_1v80, process: tt, temp: 27 degC, vdd: 1.8 V}
  - {name: tt_27_1v80, process: ss, temp: 125 degC, vdd: 1.62 V, res: high, cap: high}
rows:
  - {name: delay, figure: transient.delay_ps, unit: ps, max: 600 ps, kind: binding}
