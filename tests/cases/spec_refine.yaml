# Three corners and every row, for the refinement's tests
kit: sky130
topology: nand2_comparator

supply: 1.8 V
common_mode: 0.9 V
common_mode_range: [0.7 V, 1.1 V]   # the stretch row vcm_range
load: 10 fF                         # on each output
column: 200 fF                      # the compute-in-memory column node at the input
delay_input: 10 mV                  # differential input of the delay bench

# One cycle: evaluate, overlap, hold and reset add up to the period 1/clock_rate.
clock_rate: 500 MHz
phases:
  evaluate: 0.5 ns
  overlap: 50 ps
  hold: 0.45 ns
  reset: 1.0 ns
  edge: 20 ps                       # rise and fall time of CLK and CLKN

# Fraction of each limit the sizing keeps in hand before sign-off
margin: 0.1

# The typical point and two extremes
corners:
  - {name: tt_27_1v80, process: tt, temp: 27 degC, vdd: 1.8 V}
  - {name: ss_m40_1v62, process: ss, temp: -40 degC, vdd: 1.62 V, res: high, cap: high}
  - {name: ff_125_1v98, process: ff, temp: 125 degC, vdd: 1.98 V, res: low, cap: low}

rows:
  - name: delay                     # clock to output at 10 mV, worse of both signs
    figure: transient.delay_ps
    unit: ps
    max: 600 ps
    kind: binding
  - name: decision                  # right and held within 1 ns, 1 mV beyond the offset
    figure: decision.resolve_ps
    unit: ps
    max: 1000 ps
    kind: binding
  - name: offset_sigma              # input-referred offset sigma over mismatch samples
    figure: offset.offset_mV
    unit: mV
    max: 6 mV
    kind: binding
    samples: 40
    statistic: sigma
  - name: offset_3sigma             # the same held as a 3-sigma bound about zero
    figure: offset.offset_mV
    unit: mV
    min: -18 mV
    max: 18 mV
    kind: binding
    samples: 40
    statistic: 3sigma
  - name: area                      # comparator layout area
    figure: nand2_comparator.area_um2
    unit: um2
    max: 300 um2
    kind: binding
  - name: kickback                  # onto the 200 fF column node
    figure: kickback.kickback_mV
    unit: mV
    max: 10 mV
    kind: stretch
  - name: energy                    # per decision
    figure: transient.energy_fJ
    unit: fJ
    max: 300 fJ
    kind: stretch
  - name: vcm_range                 # decisions at a common mode of 0.7 and 1.1 V, the worse
    figure: decision.resolve_vcm_ps
    unit: ps
    max: 1000 ps
    kind: stretch
