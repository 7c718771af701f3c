* pintherm ripple benches: the loop's decisions for this corner, written into the controller's sources

* A first-order loop on the settled state-0 emitters (alpha = 20), with the first counted cycle forced to dVBE.
* The reset cycles alternate VBE and dVBE transfers, so that the banks and the unit pair each sample before the
* first counted cycle, as after the wake-up cycles of a conversion. The DEM pointer moves after each dVBE cycle,
* and the run ends with the eighth, so that every state is sampled once. The vectors that every run reads are
* made in the const plot, which outlives each run's own.
op
let op_vbe = v(e1)
let op_dvbe = v(e2) - v(e1)
set vbe_text = "$&op_vbe"
set dvbe_text = "$&op_dvbe"
setplot const
let vbe = $vbe_text
let dvbe = $dvbe_text
let first = 4
let maxcycles = 44
let decision = 0*vector(maxcycles) + 1
let decision[1] = 0
let decision[3] = 0
let pointer = 0*vector(maxcycles)
let state = 0
let taken = 0
let k = first
while taken < 8
  if k > maxcycles - 2
    echo "ERROR: fewer than 8 dVBE cycles in $&maxcycles cycles"
    quit 1
  end
  let pointer[k] = taken
  if k > first
    let decision[k] = state lt 0
  else
    let decision[k] = 0
  end
  if decision[k] = 0
    let state = state - 20*dvbe
    let taken = taken + 1
  else
    let state = state + vbe
  end
  let k = k + 1
end
let last = k - 1
let pointer[k] = pointer[last]
let counted = last - first + 1
echo "counted_cycles = $&counted"

* Sources: each value holds from 0.6 ns after its cycle's clk rise (the controller) or from 45 ns after it (the
* comparator's decision), with 0.2 ns edges
let vhigh = @vpwr[dc]
let npoint = 2*(last + 2)
let s0 = 0*vector(2*npoint)
let s1 = 0*vector(2*npoint)
let s2 = 0*vector(2*npoint)
let s3 = 0*vector(2*npoint)
let sw = 0*vector(2*npoint)
let dv = 0*vector(2*npoint)
let rs = 0*vector(2*npoint)
let fz = 0*vector(2*npoint)
let k = 0
while k <= last + 1
  let swap_k = floor(pointer[k]/4)
  let hot = pointer[k] - 4*swap_k
  let i = 4*k
  let s0[i+3] = vhigh*abs((hot eq 0) - swap_k)
  let s1[i+3] = vhigh*abs((hot eq 1) - swap_k)
  let s2[i+3] = vhigh*abs((hot eq 2) - swap_k)
  let s3[i+3] = vhigh*abs((hot eq 3) - swap_k)
  let sw[i+3] = vhigh*swap_k
  let dv[i+3] = vhigh*decision[k]
  let rs[i+3] = vhigh*(k lt first)
  let fz[i+3] = vhigh*(k eq first)
  let j = i - 1
  if k = 0
    let j = 3
  end
  let s0[i+1] = s0[j]
  let s1[i+1] = s1[j]
  let s2[i+1] = s2[j]
  let s3[i+1] = s3[j]
  let sw[i+1] = sw[j]
  let dv[i+1] = dv[j]
  let rs[i+1] = rs[j]
  let fz[i+1] = fz[j]
  let t_move = k*1e-6 + 0.6e-9
  let t_latch = k*1e-6 + 45e-9
  let s0[i] = t_move
  let s1[i] = t_move
  let s2[i] = t_move
  let s3[i] = t_move
  let sw[i] = t_move
  let rs[i] = t_move
  let fz[i] = t_move
  let dv[i] = t_latch
  let s0[i+2] = t_move + 0.2e-9
  let s1[i+2] = t_move + 0.2e-9
  let s2[i+2] = t_move + 0.2e-9
  let s3[i+2] = t_move + 0.2e-9
  let sw[i+2] = t_move + 0.2e-9
  let rs[i+2] = t_move + 0.2e-9
  let fz[i+2] = t_move + 0.2e-9
  let dv[i+2] = t_latch + 0.2e-9
  let k = k + 1
end
alter @vsteer0[pwl] = s0
alter @vsteer1[pwl] = s1
alter @vsteer2[pwl] = s2
alter @vsteer3[pwl] = s3
alter @vswap[pwl] = sw
alter @vdecision[pwl] = dv
alter @vrst[pwl] = rs
alter @vforce[pwl] = fz
* the run ends just after the last cycle's p2, where ripple_run.inc reads the integrator's last step
let t_stop = (last + 1.02)*1e-6
let half = vhigh/2
