* best code: binary search of the AC cutoff against 50 MHz, then the nearer neighbour
* needs an AC source of 1 V differential on sp and sn. A failed measure reads as 0 Hz, so a
* filter with no cutoff in the sweep ends the search at code 31 instead of stopping the run.
.control
set lo = 0
set hi = 31
while $lo < $hi
  let mid = floor(($lo + $hi) / 2)
  set mid = "$&mid"
  alterparam code = $mid
  reset
  ac dec 40 1meg 200meg
  let h = v(outp) - v(outn)
  let rel = db(h) - db(h[0])
  let f3 = 0
  meas ac f3 when rel=-3.0103
  if f3 < 50e6
    let next = $mid + 1
    set lo = "$&next"
  else
    set hi = $mid
  end
end
set best = $lo
alterparam code = $lo
reset
ac dec 40 1meg 200meg
let h = v(outp) - v(outn)
let rel = db(h) - db(h[0])
let fhi = 0
meas ac fhi when rel=-3.0103
set fhi = "$&fhi"
if $lo > 0
  let below = $lo - 1
  set below = "$&below"
  alterparam code = $below
  reset
  ac dec 40 1meg 200meg
  let h = v(outp) - v(outn)
  let rel = db(h) - db(h[0])
  let flo = 0
  meas ac flo when rel=-3.0103
  if abs(flo - 50e6) < abs($fhi - 50e6)
    set best = $below
  end
end
alterparam code = $best
reset
echo "code = $best"
.endc
