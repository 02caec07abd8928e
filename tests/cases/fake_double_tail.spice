* Behavioural stand-in for double_tail, for the tests of the benches' measurements
*
* It decides VINP - VINM against its own offset while CLK is high, and each output moves
* toward its target through one RC, so that the output of the decision crosses VDD/2 at
* 0.693 RC after CLK rises. Both outputs head for ground while CLK is low. Parameters are
* set per test case by sed:
*   voff     offset (V)
*   voff_vcm offset added per volt of common mode above 0.9 V (V/V)
*   hyst     extra offset in the sign of the last decision (V), a memory to be found
*   rc       RC of each output (s)
*   rc_minus RC of each output in cycles that decide minus (s)
*   dip      how far the other output rises, as a fraction of VDD, for the first tdip of
*            each evaluation before it returns (0 for none)
*   tdip     length of that rise (s)
*   invert   1 gives every decision the wrong sign
*   never    1 keeps both outputs low, a comparator whose outputs never rise
*   stuck    1 keeps OUTP high through the reset
*   settle   how far the output of the decision stays short of VDD, as a fraction of VDD
*   reset_rc RC of each output in the reset (s)
*   kick_up, kick_down  current (A) pushed into VINP while CLK is high, up in cycles that
*            decide plus and down in the others, a kickback of known charge

.subckt double_tail VINP VINM CLK CLKB OUTP OUTM VDD VSS
.param voff=0 voff_vcm=0 hyst=0 rc=288.5p rc_minus=288.5p dip=0 tdip=300p
.param invert=0 never=0 stuck=0 settle=0 reset_rc=20p kick_up=0 kick_down=0
.param tlead=100p tper=2n

* decision window: from CLK rising to a little after it falls, as the real block's
* reset reaches its outputs through M3 and MR1
Rlate CLK clk_late 1k
Clate clk_late VSS 15f
Bwindow window VSS v = (v(CLK) > v(VDD)/2 || v(clk_late) > v(VDD)/2) ? 1 : 0

* last decision, followed during the window and handed on during the reset
Bfollow VSS last_now i = v(window) > 0.5 ? (v(decision) - v(last_now))*1e-2 : 0
Clast_now last_now VSS 1p
Rlast_now last_now VSS 1g
Bhand VSS last i = v(window) > 0.5 ? 0 : (v(last_now) - v(last))*1e-2
Clast last VSS 1p
Rlast last VSS 1g

* decision: +1 when VINP wins, so OUTP rises
Bdecision decision VSS v = ((v(VINP) - v(VINM) - voff - hyst*v(last)
+ - voff_vcm*((v(VINP) + v(VINM))/2 - 0.9) > 0) ? 1 : -1)*(invert > 0.5 ? -1 : 1)

* kickback
Bkick VSS VINP i = v(CLK) > v(VDD)/2 ? (v(decision) > 0 ? kick_up : -kick_down) : 0

* other output's rise, from CLK rising
Vdip dipping VSS pulse(0 1 {tlead} 1p 1p {tdip} {tper})

* targets
Btarget_p target_p VSS v = stuck > 0.5 ? v(VDD) : (v(window) > 0.5 && never < 0.5 ? (v(decision) > 0 ? (1 - settle)*v(VDD) : dip*v(VDD)*v(dipping)) : 0)
Btarget_m target_m VSS v = v(window) > 0.5 && never < 0.5 ? (v(decision) < 0 ? (1 - settle)*v(VDD) : dip*v(VDD)*v(dipping)) : 0

* outputs: each a current (target - v) / R into 100 fF plus the bench's 10 fF, with R set
* so that the pair gives the RC asked for
Brc rc_now VSS v = v(window) > 0.5 ? (v(decision) < 0 ? rc_minus : rc) : reset_rc
Bp VSS OUTP i = (v(target_p) - v(OUTP))*110f/v(rc_now)
Cp OUTP VSS 100f
Bm VSS OUTM i = (v(target_m) - v(OUTM))*110f/v(rc_now)
Cm OUTM VSS 100f
.ends
