pintherm supply ripple: shift of the eight-state dVBE with a 5 MHz square wave on VDD

.include ripple_circuit.inc

.option klu
.control
set num_threads=1
.include ripple_decisions.inc

* no ripple first (phase -1), then the ripple phase in 25 ns steps over one period; each run's results stay
* in shell variables, because its vectors go with its plot
foreach phase -1 0 1 2 3 4 5 6 7
  if $phase < 0
    set tag = quiet
    alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
  else
    set tag = phase$phase
    let delay = $phase*25e-9
    alter @vripple[pulse] = [ -0.05 0.05 $&delay 1n 1n 99n 200n ]
  end
  .include ripple_run.inc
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
