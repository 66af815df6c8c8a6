review_mon_codes: static trip of the monitor and limiter at every code, 27 C, one corner
* Sixteen monitor + limiter copies (benches/iq_copy.spice), one a code, each fed through
* 1 kohm from a supply swept in DC from 0.80 to 1.40 V in 0.5 mV steps at 27 C (the trim
* temperature, whatever the corner's). A trip is the monitor's VOUT where DET crosses half
* of VOUT going up: the static trip of each code, with no search dynamics (the trim search
* of tools/trim.py reads step means while the loop still moves). Printed: trip_CODE_v for
* each code and step_CODE_mv, the trip at CODE less the trip at the code below it.
* Not a row: the datasheet's TRIM rule and vp_monitor's trim comment (review D3, E3).
.include benches/iq_copy.spice
Vsup  vsup 0 1.0
X0000 vsup d0000 iq_copy b3=0 b2=0 b1=0 b0=0
X0001 vsup d0001 iq_copy b3=0 b2=0 b1=0 b0=1
X0010 vsup d0010 iq_copy b3=0 b2=0 b1=1 b0=0
X0011 vsup d0011 iq_copy b3=0 b2=0 b1=1 b0=1
X0100 vsup d0100 iq_copy b3=0 b2=1 b1=0 b0=0
X0101 vsup d0101 iq_copy b3=0 b2=1 b1=0 b0=1
X0110 vsup d0110 iq_copy b3=0 b2=1 b1=1 b0=0
X0111 vsup d0111 iq_copy b3=0 b2=1 b1=1 b0=1
X1000 vsup d1000 iq_copy b3=1 b2=0 b1=0 b0=0
X1001 vsup d1001 iq_copy b3=1 b2=0 b1=0 b0=1
X1010 vsup d1010 iq_copy b3=1 b2=0 b1=1 b0=0
X1011 vsup d1011 iq_copy b3=1 b2=0 b1=1 b0=1
X1100 vsup d1100 iq_copy b3=1 b2=1 b1=0 b0=0
X1101 vsup d1101 iq_copy b3=1 b2=1 b1=0 b0=1
X1110 vsup d1110 iq_copy b3=1 b2=1 b1=1 b0=0
X1111 vsup d1111 iq_copy b3=1 b2=1 b1=1 b0=1
.control
option temp=27
dc Vsup 0.80 1.40 0.5m
* one trip a code; from the second code on, the step from the code below
let k = 0
set prev = t0000
foreach c 0000 0001 0010 0011 0100 0101 0110 0111 1000 1001 1010 1011 1100 1101 1110 1111
  let a = v(d$c) - v(x{$c}.vo) / 2
  meas dc t$c find v(x{$c}.vo) when a=0 rise=1
  let val = t$c
  echo trip_{$c}_v = $&val
  if k > 0
    let st = (t$c - $prev) * 1e3
    echo step_{$c}_mv = $&st
  end
  let k = k + 1
  set prev = t{$c}
end
.endc
.end
