* pintherm ripple benches: the transient's time steps, after ripple_decisions.inc

* The largest step is max_step. Around each clk edge, from 4 ns before to 10 ns after it, where the top plates
* open (p1 falls 2 to 3 ns after clk falls, p2 2 to 4 ns after clk rises), Vwindow's breakpoints every
* window_step add time points, so that an edge just before the top plates open is followed finely; each
* breakpoint makes ngspice restart from a step a tenth of the gap to the next. A largest step of 2 ns, of 1 ns
* with the window's steps halved, and of 0.5 ns throughout moved the worst figure by less than a hundredth of
* itself (design note, supply rejection).
setplot const
let max_step = 10e-9
let window_step = 0.5e-9
let nwin = 29
let wv = 0*vector(2*nwin*2*(last + 2))
let k = 0
let j = 0
while k <= last + 1
  let e = 0
  while e < 2
    let t0 = k*1e-6 + e*500e-9 - 4e-9
    if t0 < 0
      let t0 = 0
    end
    let i = 0
    while i < nwin
      let wv[2*j] = t0 + i*window_step
      let wv[2*j + 1] = i - 2*floor(i/2)
      let j = j + 1
      let i = i + 1
    end
    let e = e + 1
  end
  let k = k + 1
end
alter @vwindow[pwl] = wv
