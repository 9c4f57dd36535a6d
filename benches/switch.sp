* Transmission-gate on-resistance over the signal range
.include $ROOT/spice/switches.spice

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcommon a 0 0.9

* 10 mV across each switch
vlarge a bl 0.01
xlarge a bl on off vdd 0 tg_large
vmedium a bm 0.01
xmedium a bm on off vdd 0 tg_medium
vsmall a bs 0.01
xsmall a bs on off vdd 0 tg_small
vmin a bn 0.01
xmin a bn on off vdd 0 tg_min

.control
dc vcommon 0.3 1.4 0.005
let worst = 0
foreach size large medium small min
  let ron = 0.01 / abs(i(v$size))
  let k = 0
  let kmax = 0
  while k < length(ron)
    if ron[k] > ron[kmax]
      let kmax = k
    end
    let k = k + 1
  end
  let ron_max = ron[kmax]
  let ron_at = v(a)[kmax]
  echo "ron_{$size}_ohm = $&ron_max"
  echo "ron_{$size}_at_v = $&ron_at"
  if ron_max > worst
    let worst = ron_max
  end
end
echo "ron_worst_ohm = $&worst"
.endc
