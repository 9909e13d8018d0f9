* DC servo of the open filter
* Variables: trim_p, trim_n (the input's DC sources), base_p, base_n (their values).
* Only R_fb holds the open filter's DC, so an offset of a few mV at int1 (OTA1, a DAC1 unit's
* mismatch) moves y by R_fb/R_in1 times as much, hundreds of mV. The input gets the differential
* trim that brings y back to zero: a slope from two operating points, then three Newton steps,
* because OTA2 is no longer linear where y started near a volt.
alter $trim_p dc = $base_p
alter $trim_n dc = $base_n
op
let y_first = v(yp) - v(yn)
set y_first = "$&y_first"
let trial_p = $base_p + 0.001
let trial_n = $base_n - 0.001
alter $trim_p dc = $&trial_p
alter $trim_n dc = $&trial_n
op
let slope = (v(yp) - v(yn) - ($y_first))/0.002
let trim = -1*($y_first)/slope
set slope = "$&slope"
set trim = "$&trim"
repeat 3
  let final_p = $base_p + ($trim)/2
  let final_n = $base_n - ($trim)/2
  alter $trim_p dc = $&final_p
  alter $trim_n dc = $&final_n
  op
  let trim_next = $trim - (v(yp) - v(yn))/($slope)
  set trim = "$&trim_next"
end
let y_rest = v(yp) - v(yn)
echo "servo: input trim $trim V, y at rest $&y_rest V (from $y_first V)"
if abs(y_rest) > 0.01
  echo "error: the DC servo left y at $&y_rest V"
  quit 1
end
