* pintherm ripple benches: the interpolation index n and weight w for reading vout at t_s, moved to 10 ns before a
* supply edge's middle that lies less than 40 ns before t_s; a time outside the run stops it

if ripple_half > 0
  let since = t_s - ripple_delay - 0.5e-9
  let since = since - ripple_half*floor(since/ripple_half)
  if since < 40e-9
    let t_s = t_s - since - 10e-9
  end
end
if t_s <= time[0] | t_s >= time[length(time) - 1]
  echo "ERROR: a read time lies outside the run"
  quit 1
end
let n = floor(mean(time lt t_s)*length(time) + 0.5)
let w = (t_s - time[n-1])/(time[n] - time[n-1])
