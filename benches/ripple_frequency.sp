pintherm supply ripple against frequency: shift of the eight-state dVBE with a coherent square wave on VDD

* Ripple frequency in Hz: 0 runs the bench without ripple. make ripple-frequency runs one frequency a run folder
* (signoff sim ... --at ripple_frequency=0,500k,1meg).
.param ripple_frequency = 5meg
Vfrequency frequency 0 {ripple_frequency}
.include ripple_circuit.inc

.option klu
.control
set num_threads=1

* Stop on a frequency that neither divides nor is a multiple of the 1 MHz clock, because its ripple phase would
* then drift from cycle to cycle.
let ripple_hz = @vfrequency[dc]
let clock_ratio = ripple_hz*1e-6
if ripple_hz > 0
  if abs(clock_ratio - floor(clock_ratio + 0.5)) > 1e-9 & abs(1/clock_ratio - floor(1/clock_ratio + 0.5)) > 1e-9
    echo "ERROR: a $&ripple_hz Hz ripple is not coherent with the 1 MHz clock"
    quit 1
  end
end

* frequency as ngspice writes it, for the figure names
if ripple_hz < 1e6
  let kilohertz = ripple_hz/1e3
  set frequency_tag = f{$&kilohertz}k
else
  let megahertz = ripple_hz/1e6
  set frequency_tag = f{$&megahertz}meg
end

.include ripple_decisions.inc
.include ripple_window.inc

* no ripple, or eight ripple phases an eighth of the ripple period apart
if ripple_hz = 0
  set tag = quiet
  let ripple_delay = 0
  let ripple_half = 0
  alter @vripple[pulse] = [ 0 0 0 1n 1n 99n 200n ]
  .include ripple_run.inc
else
  let ripple_period = 1/ripple_hz
  let width = ripple_period/2 - 1e-9
  foreach phase 0 1 2 3 4 5 6 7
    set tag = {$frequency_tag}_phase$phase
    setplot const
    let ripple_half = ripple_period/2
    let ripple_delay = $phase*ripple_period/8
    alter @vripple[pulse] = [ -0.05 0.05 $&ripple_delay 1n 1n $&width $&ripple_period ]
    .include ripple_run.inc
  end
end
.endc
.end
