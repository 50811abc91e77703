* best code: binary search of the AC cutoff against 50 MHz, then the nearer neighbour
* needs an AC source of 1 V differential on sp and sn. A failed measure reads as 0 Hz, so a
* filter with no cutoff in the sweep ends the search at code 31 instead of stopping the run.
* The search keeps the cutoffs of the last code raised past (flo) and of the last bound (fhi),
* so only code 31, which is never measured as a bound, needs a run of its own.
.control
set lo = 0
set hi = 31
set flo = -1
set fhi = -1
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
    set flo = "$&f3"
  else
    set hi = $mid
    set fhi = "$&f3"
  end
end
set best = $lo
if $fhi < 0
  alterparam code = $lo
  reset
  ac dec 40 1meg 200meg
  let h = v(outp) - v(outn)
  let rel = db(h) - db(h[0])
  let fhi = 0
  meas ac fhi when rel=-3.0103
  set fhi = "$&fhi"
end
if $lo > 0
  if abs($flo - 50e6) < abs($fhi - 50e6)
    let below = $lo - 1
    set best = "$&below"
  end
end
alterparam code = $best
reset
echo "code = $best"
.endc
