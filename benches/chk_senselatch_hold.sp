chk_senselatch_hold: setup and hold time of the sense latch at the rising edge of SAE
* Record bench (make seq's configuration, records/runpadswitch.toml). One senselatch (xdut) takes SN at the rising
* edge of SAE. SAE is driven as in the macro: the routed sequencer's output cell at the SAE port is a
* sky130_fd_sc_hd__buf_2 (build/flow/results/.../6_final.v, output34), here fed from an ideal source with 0.3 ns
* edges and loaded by eight latches (xdut and seven more, SN held three low, four high, as a column) and 20 fF of
* wire. Each Q drives 20 fF (one sequencer input with its wire, flow/rpsw_seq.sdc). SN is an ideal linear ramp
* from 0 to VCC (or back) of full length trsn.
* Each run: SAE strobes at 2 ns (input edge) to preset Q, falls at 12 ns, SN moves at 13 ns to its level X, SAE
* strobes again at 60 ns (input edge) and SN moves from X to Y with its VCC/2 point at d from SAE's VCC/2 point
* (SAE at the latch, measured in each run). Four tests, each a bisection of d:
*   hold, SN rising (X = 0, Y = VCC) and falling (X = VCC, Y = 0): Q preset to NOT Y; Q must take NOT X (the
*     value before the edge). Hold time = smallest d that passes.
*   setup, rising and falling: Q preset to NOT X; Q must take NOT Y (the value after the edge). Setup time =
*     minus the largest d that passes (positive: SN must have moved that long before SAE).
* Nine bisection steps (12 ps for the fast SN, 41 ps for the slow one). Pass: Q within 10 % of VCC of the right level 5 ns after SAE (the architecture's resolution time), just before
* SAE falls and 10 ns after it (slave holding). A second bisection adds a clock-to-Q push-out limit: Q must cross
* VCC/2 within 1.1 x its time at the far end of the window (the usual definition of setup and hold).
* Both are run for a fast SN (trsn = 0.1 ns) and for SN at the macro's own slew (trsn = {trmac}: the fastest
* 30-70 % SN transition after a strobe that chk_senselatch_hold_col found, 5.9 ns at ss, as 0-100 % of a linear
* ramp: 2.5 x).
* Figures (ps; a negative hold time means SN may move that long before SAE and Q still takes the old value):
*   hold_rise_ps, hold_fall_ps, setup_rise_ps, setup_fall_ps            fast SN, pass/fail
*   hold_rise_po_ps, hold_fall_po_ps, setup_rise_po_ps, setup_fall_po_ps fast SN, with the push-out limit
*   hold_rise_slow_ps, hold_fall_slow_ps                                 SN at the macro's slew, pass/fail
*   a_hold_max_ps     largest time from SAE crossing VCC/2 to A (output of the latch's input inverter) crossing
*                     VCC/2, in the passing run at each hold boundary: what chk_senselatch_hold_col's
*                     a_cross_min_ns must exceed
*   tcq_ns            SAE to Q (VCC/2), far from the edge, largest of the tests
*   sae_slew_ps       10-90 % rise time of SAE at the latches
*   window_ok         1 when every bisection started with a failing and a passing end (else the window is short)
.param pol = 1
.param kind = 1
.param dd = 0
.param trsn = 0.1n
.param tc = {60.15n + dd}
.param vx = {vcc * (1 - pol)}
.param vy = {vcc * pol}
.param vp = {kind * vy + (1 - kind) * vx}

vvcc vcc 0 {vcc}
vss vss 0 0
vsaei saei 0 pwl(0 0 2n 0 2.3n {vcc} 12n {vcc} 12.3n 0 60n 0 60.3n {vcc} 70n {vcc} 70.3n 0)
xsaebuf saei vss vss vcc vcc sae sky130_fd_sc_hd__buf_2
csaew sae 0 20f
vsn sn 0 pwl(0 {vp} 13n {vp} {13n + trsn} {vx} {tc - trsn / 2} {vx} {tc + trsn / 2} {vy})
xdut vcc vss sn sae q senselatch
cq q 0 20f
* the other seven latches of the column on the same SAE line
vsnl snl 0 0
xl1 vcc vss snl sae q1 senselatch
xl2 vcc vss vcc sae q2 senselatch
xl3 vcc vss snl sae q3 senselatch
xl4 vcc vss vcc sae q4 senselatch
xl5 vcc vss snl sae q5 senselatch
xl6 vcc vss vcc sae q6 senselatch
xl7 vcc vss vcc sae q7 senselatch
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

* minbreak and a maximum step that divides no breakpoint: runs stopped with "timestep too small" on a source's
* breakpoint (58.575 and 70 ns, tt) with a 10 ps maximum step
.option minbreak=1e-13
.tran 0.01n 81n 0 0.0193n
.save v(vcc) v(sae) v(sn) v(q) v(xdut.a)

.control
* SN at the macro's slew: 0-100 % of a linear ramp, 2.5 x the fastest 30-70 % time of chk_senselatch_hold_col
set trmac = 14.75e-9
set win_ok = 1
set a_max = -1
set tcq_max = 0
set sl = 0
foreach slow 0 1
  foreach pol 1 0
    foreach kind 1 0
      foreach crit 0 1
* the macro's slow SN: the hold tests alone, pass/fail alone
       let doit = 1 - $slow * (1 - $kind + $crit - (1 - $kind) * $crit)
       if doit = 1
* bisection window in dd: +-(trsn/2 + 3 ns); the passing end is high dd for hold, low dd for setup
        if $slow = 0
          set trv = 0.1e-9
        else
          set trv = $trmac
        end
        let wh = $trv / 2 + 3e-9
        if $kind = 1
          set dpass = "$&wh"
          let tmp = -wh
          set dfail = "$&tmp"
        else
          let tmp = -wh
          set dpass = "$&tmp"
          set dfail = "$&wh"
        end
        set tcqref = 1
        set dbest = 0
        set abest = 0
        let it = 0
        while it lt 11
          if it = 0
            set dv = $dpass
          end
          if it = 1
            set dv = $dfail
          end
          if it gt 1
            let tmp = ($dpass + $dfail) / 2
            set dv = "$&tmp"
          end
          set itv = "$&it"
          alterparam trsn = $trv
          alterparam pol = $pol
          alterparam kind = $kind
          alterparam dd = $dv
          reset
          run
          let vc = v(vcc)[0]
          let vth = vc / 2
          let big = 1
          let w2 = time ge 59e-9
          meas tran tsae when v(sae)=$&vth rise=2
          let d = 60.15e-9 + $dv - tsae
          let qc = vc * ($kind * $pol + (1 - $kind) * (1 - $pol))
          let tq5 = tsae + 5e-9
          meas tran q5 find v(q) at=$&tq5
          meas tran qe find v(q) at=69.8e-9
          meas tran qf find v(q) at=80.9e-9
          let ok = (abs(q5 - qc) lt 0.1 * vc) * (abs(qe - qc) lt 0.1 * vc) * (abs(qf - qc) lt 0.1 * vc)
          let wq = time ge tsae
          if qc gt vth
            let qr = v(q) gt vth
          else
            let qr = v(q) lt vth
          end
          let tcq = vecmin(time * wq * qr + big * (1 - wq * qr)) - tsae
* A moves to NOT Y on the second SN edge: first time after the first edge has settled
          let w3 = time ge (14e-9 + $trv)
          if $pol = 1
            let ar = v(xdut.a) lt vth
          else
            let ar = v(xdut.a) gt vth
          end
          let ta = vecmin(time * w3 * ar + big * (1 - w3 * ar)) - tsae
          if $itv = 0
            set tcqref = "$&tcq"
            let s10 = v(sae) gt (0.1 * vc)
            let s90 = v(sae) gt (0.9 * vc)
            let tsl = (vecmin(time * w2 * s90 + big * (1 - w2 * s90)) - vecmin(time * w2 * s10 + big * (1 - w2 * s10))) * 1e12
            set sl = "$&tsl"
            let tmp = tcq * 1e9
            if tmp gt $tcq_max
              set tcq_max = "$&tmp"
            end
          end
          if $crit = 1
            let ok = ok * (tcq le 1.1 * $tcqref)
          end
          if $itv = 0
            if ok = 0
              set win_ok = 0
            end
          end
          if $itv = 1
            if ok = 1
              set win_ok = 0
            end
          end
          if $itv gt 0
            if ok = 1
              set dpass = $dv
            else
              set dfail = $dv
            end
          end
          if ok = 1
            set dbest = "$&d"
            set abest = "$&ta"
          end
          destroy all
          let it = $itv + 1
        end
* the last passing run gives the boundary
        let tb = $dbest * 1e12
        if $kind = 0
          let tb = -tb
        end
        if $kind = 1
          set kname = hold
          let ab = $abest * 1e12
          if ab gt $a_max
            set a_max = "$&ab"
          end
        else
          set kname = setup
        end
        if $pol = 1
          set pname = rise
        else
          set pname = fall
        end
        if $slow = 0
          if $crit = 0
            echo "$kname[0]_$pname[0]_ps = $&tb"
          else
            echo "$kname[0]_$pname[0]_po_ps = $&tb"
          end
        else
          if $crit = 0
            echo "$kname[0]_$pname[0]_slow_ps = $&tb"
          else
            echo "$kname[0]_$pname[0]_slow_po_ps = $&tb"
          end
        end
       end
      end
    end
  end
end
echo "a_hold_max_ps = $a_max"
echo "tcq_ns = $tcq_max"
echo "sae_slew_ps = $sl"
echo "window_ok = $win_ok"
.endc
.end
