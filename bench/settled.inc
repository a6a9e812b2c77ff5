* settled thresholds: a coarse pass finds both (about the sweep's center), then a second pass crosses
* each at 2 mV/us, slow enough to read the settled fold of the loop; runs once
* a temperature in $temperatures, where 999 keeps the corner's own; reset
* restores the deck's temperature, so it is set again after each one; steps of up to
* 10 ns moved the thresholds by 0.03 mV against 2 ns on the extracted macro at ff_hot
.control

* the times and span of sweep.inc
set tstart = 1.5u
set tfast = 0.3u
set thold = 0.3u
set span = 0.4
foreach celsius $temperatures
alterparam first_rise = -0.18
alterparam last_rise = 0.18
alterparam first_fall = 0.18
alterparam last_fall = -0.18
alterparam tslow = 4u
reset
if $celsius < 500
  option temp = $celsius
end
tran 2n 12u 0 10n
wrdata transfer.txt v(ab) v(decide)
meas tran coarse_rise find v(diff) when v(decide)=0.5 td=$tstart rise=1
meas tran coarse_fall find v(diff) when v(decide)=0.5 td=$tstart fall=1
let lead = 0.02
let lag = 0.004
let first_rise = coarse_rise - lead
let last_rise = coarse_rise + lag
let first_fall = coarse_fall + lead
let last_fall = coarse_fall - lag
let tslow = (lead + lag) / 2e3
let rise_from = $tstart + 2 * $tfast + $thold
let rise_to = rise_from + tslow
let fall_from = rise_to + 3 * $tfast + 2 * $thold
let fall_to = fall_from + tslow
let tend = fall_to + $tfast
let t_low = $tstart - 10n
let t_low_half = $tstart + $tfast + $thold - 10n
let t_high_half = rise_to + $tfast + $thold - 10n
let t_high = rise_to + 2 * $tfast + 2 * $thold - 10n
set tend = "$&tend"
set rise_from = "$&rise_from"
set rise_to = "$&rise_to"
set fall_from = "$&fall_from"
set fall_to = "$&fall_to"
set t_low = "$&t_low"
set t_low_half = "$&t_low_half"
set t_high_half = "$&t_high_half"
set t_high = "$&t_high"
alterparam first_rise = $&first_rise
alterparam last_rise = $&last_rise
alterparam first_fall = $&first_fall
alterparam last_fall = $&last_fall
alterparam tslow = $&tslow
reset
if $celsius < 500
  option temp = $celsius
end
tran 2n $tend 0 10n

* the crossings must fall inside the slow windows
meas tran trise when v(decide)=0.5 td=$tstart rise=1
meas tran tfall when v(decide)=0.5 td=$tstart fall=1
if trise < $rise_from or trise > $rise_to or tfall < $fall_from or tfall > $fall_to
  echo threshold: a crossing fell outside its slow window
  quit 1
end
meas tran vrise find v(ab) at=trise
meas tran vfall find v(ab) at=tfall

* network's own hysteresis: inp - inn in each held output state, each line
* taken through two holds and extrapolated to a balanced bus
meas tran ab_low find v(ab) at=$t_low
meas tran net_low find v(dnet) at=$t_low
meas tran ab_low_half find v(ab) at=$t_low_half
meas tran net_low_half find v(dnet) at=$t_low_half
meas tran ab_high_half find v(ab) at=$t_high_half
meas tran net_high_half find v(dnet) at=$t_high_half
meas tran ab_high find v(ab) at=$t_high
meas tran net_high find v(dnet) at=$t_high
let slope_low = (net_low_half - net_low) / (ab_low_half - ab_low)
let slope_high = (net_high - net_high_half) / (ab_high - ab_high_half)
let zero_low = net_low - slope_low * ab_low
let zero_high = net_high - slope_high * ab_high

let vth_rise_mv = vrise * 1e3
let vth_fall_mv = vfall * 1e3
let hysteresis_mv = (vrise - vfall) * 1e3
let offset_mv = (vrise + vfall) * 0.5e3
let network_hysteresis_mv = 2e3 * (zero_high - zero_low) / (slope_low + slope_high)
let hysteresis_error_pct = 100 * abs(hysteresis_mv - network_hysteresis_mv) / network_hysteresis_mv
echo $celsius $&hysteresis_mv >> hysteresis.txt
print vth_rise_mv vth_fall_mv hysteresis_mv offset_mv network_hysteresis_mv hysteresis_error_pct
end
.endc
