zc_div2_x1 speed: highest input frequency that the divider halves, clocked through zc_buf_x1
* ports: CK CK_N Q Q_N TAP_IN TAP_IN_N VBIAS VCC VEE
.param ck_high={vdd - 0.9} ck_low={vdd - 1.2}
.param ck_mid={(ck_high + ck_low) / 2} ck_amplitude={(ck_high - ck_low) / 2}
.param fin=8e9
XBUF A A_N CK CK_N VBIAS VCC VEE zc_buf_x1
XDUT CK CK_N Q Q_N TAP TAP_N VBIAS VCC VEE zc_div2_x1
* a second divider loads Q, and its TAP_IN meets the DUT's CK as in a row
XLOAD Q Q_N QL QL_N CK CK_N VBIAS VCC VEE zc_div2_x1
VSUP VCC 0 {vdd}
VGND VEE 0 0
VB VBIAS 0 {vbias}
VA A 0 SIN({ck_mid} {ck_amplitude} {fin})
VAN A_N 0 SIN({ck_mid} {-ck_amplitude} {fin})
VTAP TAP 0 {ck_high}
VTAPN TAP_N 0 {ck_low}
* both dividers start from a decided state, since a balanced one can persist in a symmetric netlist
.ic v(xdut.s)={vdd} v(xdut.s_n)={vdd - 0.3} v(xload.s)={vdd} v(xload.s_n)={vdd - 0.3}

.control
set num_threads=1

* search state lives in set variables, because every tran starts a new plot
set settle = 16
set judged = 6
set coarse_step = 8e9
set coarse_runs = 15
set bisections = 4
set pass_hz = 0
let fail_hz = $coarse_step * ($coarse_runs + 1)
set fail_hz = "$&fail_hz"
set failed = 0
set run = 0
let runs = $coarse_runs + $bisections
set runs = "$&runs"
let edges = $judged + 1
set edges = "$&edges"

* coarse steps upward until the first failure, then bisection between the last pass and it
repeat $runs
  if $run lt $coarse_runs
    let trial = $coarse_step * ($run + 1)
  else
    let trial = ($pass_hz + $fail_hz) / 2
  end
  set trial = "$&trial"
  let skip = ($run lt $coarse_runs) and ($failed eq 1)
  if skip eq 0
    let period = 1 / trial
    let t_from = $settle * period
    let t_stop = t_from + 2 * ($judged + 1) * period
    * the step is capped at 2 ps because a 4 GHz run with period / 40 stopped on timestep too small
    let t_step = max(0.5e-12, min(2e-12, period / 40))
    set period = "$&period"
    set t_from = "$&t_from"
    set t_stop = "$&t_stop"
    set t_step = "$&t_step"
    alterparam fin = $trial
    reset
    tran $t_step $t_stop

    * Q must swing 200 mV and cross Q_N upward in step with every second input period, so a divider
    * that runs free near fin / 2 drifts out of the window and fails
    meas tran q_top max v(q) from=$t_from to=$t_stop
    meas tran q_bottom min v(q) from=$t_from to=$t_stop
    set verdict = 1
    if (q_top - q_bottom) lt 0.2
      set verdict = 0
    end
    set first_rise = 0
    set edge = 1
    repeat $edges
      let rise = -1
      meas tran rise when v(q)=v(q_n) rise=$edge from=$t_from
      if rise lt 0
        set verdict = 0
      else
        if $edge eq 1
          set first_rise = "$&rise"
        else
          let drift = abs(rise - $first_rise - 2 * ($edge - 1) * $period)
          if drift gt 0.1 * $period
            set verdict = 0
          end
        end
      end
      let edge = $edge + 1
      set edge = "$&edge"
    end
    echo "trial at $trial Hz, verdict $verdict"

    if $verdict eq 1
      set pass_hz = $trial
    else
      set fail_hz = $trial
      set failed = 1
    end
  end
  let run = $run + 1
  set run = "$&run"
end

let top_ghz = $pass_hz / 1e9
echo "top_ghz = $&top_ghz"
.endc
.end
