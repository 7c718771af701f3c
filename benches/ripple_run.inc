* pintherm ripple benches: one transient and its eight-state dVBE, printed as dvbe_<tag>_mv, output_<tag>_mv and
* emitters_<tag>_mv

* Before each run the bench sets, in the const plot, max_step (the transient's largest step) and ripple_delay and
* ripple_half (the square wave's delay and half period; ripple_half = 0 for the run without ripple).
* Two readings of the eight-state dVBE. dvbe_<tag>_mv is what the banks hold when the top plates open in p1: bank
* hi's bottom plate always takes e_hi, so (bot_hi - bot_lo) - (xp - xn) is dVBE in every state. output_<tag>_mv is
* the mean step that each dVBE cycle leaves at the OTA's outputs, read in p2 away from any supply edge, from the
* cycle before's p2 to its own, with its sign turned, in volts at the output: it holds what the banks kept and
* what the transfer added when the top plates opened at the end of the cycle before's p2. Each output is read
* 10 ns before the cycle's clk rise, or, where a supply edge's middle lies less than 40 ns before that, 10 ns
* before that edge's middle, where the OTA has settled from the edge before. The emitters' own e_hi - e_lo is
* printed beside them as emitters_<tag>_mv; right after a supply edge it differs from the banks, because a kick
* on the top plates moves the emitters before any charge has reached the banks.
save e1 e2 p1 outp outn xint.xp xint.xn xint.xsmp.bot_hi xint.xsmp.bot_lo
tran 0.5n $&t_stop 0 $&max_step
let emitters = v(e2) - v(e1)
let banks = v(xint.xsmp.bot_hi) - v(xint.xsmp.bot_lo) - v(xint.xp) + v(xint.xn)
let vout = v(outp) - v(outn)
let sum_banks = 0
let sum_emitters = 0
let sum_steps = 0
let k = first
while k <= last
  if decision[k] = 0
    let t_after = k*1e-6 + 300e-9
    let t_p1 = 0
    meas tran t_p1 when v(p1)=$&half fall=1 td=$&t_after
    if t_p1 < t_after
      echo "ERROR: p1 did not fall in cycle $&k"
      quit 1
    end
    * interpolated on the vectors 0.3 ns before the top plates open: a time passed as text keeps six digits
    let t_s = t_p1 - 0.3e-9
    let n = floor(mean(time lt t_s)*length(time) + 0.5)
    let w = (t_s - time[n-1])/(time[n] - time[n-1])
    let sum_banks = sum_banks + banks[n-1] + w*(banks[n] - banks[n-1])
    let emitters_s = emitters[n-1] + w*(emitters[n] - emitters[n-1])
    if pointer[k] < 4
      let sum_emitters = sum_emitters + emitters_s
    else
      let sum_emitters = sum_emitters - emitters_s
    end
    * the output in cycle k's p2 less that in cycle k - 1's
    let t_s = (k + 1)*1e-6 - 10e-9
    .include ripple_read.inc
    let sum_steps = sum_steps + vout[n-1] + w*(vout[n] - vout[n-1])
    let t_s = k*1e-6 - 10e-9
    .include ripple_read.inc
    let sum_steps = sum_steps - vout[n-1] - w*(vout[n] - vout[n-1])
  end
  let k = k + 1
end
let dvbe_mv = 1000*sum_banks/8
let emitters_mv = 1000*sum_emitters/8
let output_mv = -1000*sum_steps/8
echo "dvbe_{$tag}_mv = $&dvbe_mv"
echo "emitters_{$tag}_mv = $&emitters_mv"
echo "output_{$tag}_mv = $&output_mv"
* where p1 falls in the ripple's 200 ns period, for the runs that place an edge against it
let p1_phase = t_p1 - 200e-9*floor(t_p1/200e-9)
set p1_last_text = "$&p1_phase"
destroy all
