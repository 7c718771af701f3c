pintherm supply ripple: shift of the eight-state dVBE with a 5 MHz square wave on VDD

.include ripple_circuit.inc

.option klu
.control
set num_threads=1
.include ripple_decisions.inc

* The shift is the worse of the two readings of ripple_run.inc over every run, each against the run without
* ripple (benches/measure.py). No ripple first, then the ripple phase in 25 ns steps over one period; each run's
* results stay in shell variables, because its vectors go with its plot
set tag = quiet
alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
.include ripple_run.inc
set p1_phase_text = "$p1_last_text"
foreach phase 0 1 2 3 4 5 6 7
  set tag = phase$phase
  let delay = $phase*25e-9
  alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
  .include ripple_run.inc
end

* Then a supply edge of each sense at x = 0 to 25 ns before p1 falls, 2.5 ns apart, where the 25 ns steps can
* miss the worst case: an edge just before the top plates open kicks the emitters and the OTA's outputs, which
* settle at different rates. x runs from the middle of the 1 ns edge to p1 crossing VDD/2, whose place in the
* ripple's 200 ns period the run without ripple measured (p1_phase_text). Tags rise<x in tenths of ns> and
* fall<x in tenths of ns>.
setplot const
let p1_in_period = $p1_phase_text
foreach sense 0 1
  foreach tenths 0 25 50 75 100 125 150 175 200 225 250
    if $sense = 0
      set tag = rise$tenths
    else
      set tag = fall$tenths
    end
    setplot const
    let delay = p1_in_period - $tenths*1e-10 - 0.5e-9 - $sense*100e-9
    let delay = delay - 200e-9*floor(delay/200e-9)
    alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
    .include ripple_run.inc
  end
end

* unit current against VDD, no ripple, in the reset cycle's state
alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
save i(vunit)
dc Vsupply 1.62 1.98 0.01
let iu = i(vunit)/4
let iu_mid = iu[18]
let islope_pct_per_v = 100*(iu[36] - iu[0])/(0.36*iu_mid)
echo "islope_pct_per_v = $&islope_pct_per_v"
.endc
.end
