Trim DAC into the starved delay lines
.include $ROOT/cells/tdc_lines.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
Vdac vdd vdd_dac 0
Iref iref 0 1u

* TRIM CODES
* Code k is held from 4k us to 4(k+1) us.
Vtrim0 trim0_drive 0 pwl(0 0 4u 0 4.0001u {vdd} 8u {vdd} 8.0001u 0 12u 0
+ 12.0001u {vdd} 16u {vdd} 16.0001u 0 20u 0 20.0001u {vdd} 24u {vdd}
+ 24.0001u 0 28u 0 28.0001u {vdd} 32u {vdd} 32.0001u 0 36u 0
+ 36.0001u {vdd} 40u {vdd} 40.0001u 0 44u 0 44.0001u {vdd} 48u {vdd}
+ 48.0001u 0 52u 0 52.0001u {vdd} 56u {vdd} 56.0001u 0 60u 0
+ 60.0001u {vdd})
Vtrim1 trim1_drive 0 pwl(0 0 8u 0 8.0001u {vdd} 16u {vdd} 16.0001u 0 24u 0
+ 24.0001u {vdd} 32u {vdd} 32.0001u 0 40u 0 40.0001u {vdd} 48u {vdd}
+ 48.0001u 0 56u 0 56.0001u {vdd})
Vtrim2 trim2_drive 0 pwl(0 0 16u 0 16.0001u {vdd} 32u {vdd} 32.0001u 0 48u 0
+ 48.0001u {vdd})
Vtrim3 trim3_drive 0 pwl(0 0 32u 0 32.0001u {vdd})
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* DAC AND ITS LOAD
xdac iref trim0 trim1 trim2 trim3 i1 i2 vdd_dac 0 tdc_dac
Vi1 i1 i1m 0
Vi2 i2 i2m 0
xlines 0 0 0 i1m i2m s1 s2 s3 s4 s5 s6 s7 s8 p9 vdd 0 tdc_lines

.control
set num_threads=1
tran 50n 64u

* CURRENT AT THE END OF EACH CODE
* Each measure starts from a negative value, so one that finds nothing is
* caught instead of passing on the last code's current. A current of zero
* also counts as failed, because it means the load is not connected.
let i2code = vector(16)
let failed = 0
let k = 0
while k < 16
  let from = 4u * k + 3.5u
  let to = 4u * k + 3.9u
  let i2_end = -1
  meas tran i2_end avg i(Vi2) from=$&from to=$&to
  if i2_end le 0
    let failed = failed + 1
  end
  let i2code[k] = i2_end
  let k = k + 1
end
let i1_mean = -1
meas tran i1_mean avg i(Vi1) from=3.5u to=63.9u
let supply_end = -1
meas tran supply_end avg i(Vdac) from=63.5u to=63.9u
if i1_mean le 0
  let failed = failed + 1
end
if supply_end le 0
  let failed = failed + 1
end

* FIGURES
let steps = (i2code[1,15] - i2code[0,14]) * 1e9
let full_scale = i2code[15] * 1e6
let i2_code0 = i2code[0] * 1e6
let i1_ua = i1_mean * 1e6
let supply_ua = supply_end * 1e6
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let monotonic = step_min gt 0
if failed gt 0
  echo "dac_measures = failed"
else
  echo "full_scale_ua = $&full_scale"
  echo "i1_ua = $&i1_ua"
  echo "i2_code0_ua = $&i2_code0"
  echo "step_min_na = $&step_min"
  echo "step_max_na = $&step_max"
  echo "monotonic = $&monotonic"
  echo "supply_ua = $&supply_ua"
end
.endc
.end
