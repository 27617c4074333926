* correlator pulse bench: synchronized pulses, residue, supply, multiplier gain and the integral check
* The DAC's nominal step ratio and the pulse come from build/bench/sizing.spice, which make benches writes.
.include $ROOT/build/bench/sizing.spice

* Supplies, bias and common mode; IBIAS hangs from VDD, so i(VDD) holds the reference too
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 50u
VCM VCM 0 1.2

* Pulses of equation 10 at 144 mV p-p, RF muted while rf_on = 0, with DC inputs for the gain runs
.param rf_on=0 rf_sign=1 lo_on=1 rf_cm=1.2 lo_cm=1.4 centre=3.75n
.param height={amp} width={taum} rf_dc=0 lo_dc=0
BRFP RFP 0 V={rf_cm + rf_dc/2} + {rf_on*rf_sign*height/2}*(1 - 4*pi*((time - {centre})/{width})^2)*exp(-2*pi*((time - {centre})/{width})^2)
BRFN RFN 0 V={rf_cm - rf_dc/2} - {rf_on*rf_sign*height/2}*(1 - 4*pi*((time - {centre})/{width})^2)*exp(-2*pi*((time - {centre})/{width})^2)
BLOP LOP 0 V={lo_cm + lo_dc/2} + {lo_on*height/2}*(1 - 4*pi*((time - {centre})/{width})^2)*exp(-2*pi*((time - {centre})/{width})^2)
BLON LON 0 V={lo_cm - lo_dc/2} - {lo_on*height/2}*(1 - 4*pi*((time - {centre})/{width})^2)*exp(-2*pi*((time - {centre})/{width})^2)

* Clear until 1.2 ns, integrate to 6.25 ns, read to 6.5 ns, and clear again from 6.5 ns
VRST RST 0 pulse({vdd} 0 1.2n 50p 50p 5.25n 6.5n)
VRSTB RSTB 0 pulse(0 {vdd} 1.2n 50p 50p 5.25n 6.5n)

* Trim bits of the code, TRIM[9] the most significant
.param code=512
VT0 T0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VT1 T1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT2 T2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT3 T3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT4 T4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT5 T5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
VT6 T6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
VT7 T7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
VT8 T8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
VT9 T9 0 {vdd*(floor(code/512) - 2*floor(code/1024))}

* Cell, with 10 fF in place of the track-and-hold
XDUT VDD VSS RFP RFN LOP LON OUTP OUTN RST RSTB T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 IBIAS VCM correlator
CLP OUTP 0 10f
CLN OUTN 0 10f

.control
* Search the code, one window at a time
.include $ROOT/benches/trim_search.inc

* Run the four pulses at the code found, each on into the next period's clear
* Runs 1 to 4 are centred, centred with RF inverted, early and late.
alterparam code = $final_code
alterparam rf_on = 1
set residue = 0
foreach run 1 2 3 4
  if $run eq 2
    alterparam rf_sign = -1
  end
  if $run eq 3
    alterparam rf_sign = 1
    alterparam centre = 1.875n
  end
  if $run eq 4
    alterparam centre = 5.625n
  end
  reset
  tran 10p 7.7n
  let out = (v(outp) - v(outn))*1000
  let common = (v(outp) + v(outn))/2
  meas tran top max out from=1.25n to=6.25n
  meas tran bottom min out from=1.25n to=6.25n
  meas tran window_end find out at=6.25n
  meas tran window_cm find common at=6.25n
  meas tran left find out at=7.5n
  meas tran drawn avg i(vdd) from=0 to=6.5n

  * Keep the largest residue of the four
  let largest = $residue
  let largest = largest + (abs(left) - largest)*(abs(left) gt largest)
  set residue = "$&largest"
  if $run eq 1
    let held = window_end/top
    let supply = -drawn*1000
    set peak = "$&top"
    set held_fraction = "$&held"
    set supply = "$&supply"
    set end_cm = "$&window_cm"
  end
  if $run eq 2
    set inverted_peak = "$&bottom"
  end
  if $run eq 3
    set peak_early = "$&top"
  end
  if $run eq 4
    set peak_late = "$&top"
  end
  destroy all
end

* Run the integral check's own pulses, wide and small, with RF as it is and inverted, and write the
* applied inputs and the output for the post script
set wr_singlescale
set wr_vecnames
alterparam centre = 3.75n
alterparam width = 1.4n
alterparam height = 0.03
foreach sign 1 -1
  alterparam rf_sign = $sign
  reset
  tran 10p 6.5n
  let rf = v(rfp) - v(rfn)
  let lo = v(lop) - v(lon)
  let out = v(outp) - v(outn)
  if $sign gt 0
    wrdata integral_plus.txt rf lo out
  else
    wrdata integral_minus.txt rf lo out
  end
  destroy all
end

* Measure the gain from the output slope with 10 mV DC inputs in all four sign combinations, so the
* offset and each input's own feedthrough cancel
alterparam rf_on = 0
alterparam lo_on = 0
set sum = 0
foreach rf_input 0.01 -0.01
  foreach lo_input 0.01 -0.01
    alterparam rf_dc = $rf_input
    alterparam lo_dc = $lo_input
    reset
    tran 10p 4.5n
    meas tran first_outp find v(outp) at=2.25n
    meas tran first_outn find v(outn) at=2.25n
    meas tran second_outp find v(outp) at=4.25n
    meas tran second_outn find v(outn) at=4.25n
    let slope = ((second_outp - second_outn) - (first_outp - first_outn))/2e-9
    let sum = $sum + slope*$rf_input*$lo_input/abs($rf_input*$lo_input)
    set sum = "$&sum"
    destroy all
  end
end

* Print the figures; the gain is in V/s for each V^2 of input product
let peak_mv = $peak
let inverted_peak_mv = $inverted_peak
let peak_early_mv = $peak_early
let peak_late_mv = $peak_late
let held_fraction = $held_fraction
let residue_mv = $residue
let supply_ma = $supply
let gain = $sum/4/(0.01*0.01)
let trim_code = $final_code
let end_cm_v = $end_cm
echo "peak_mv = $&peak_mv"
echo "inverted_peak_mv = $&inverted_peak_mv"
echo "peak_early_mv = $&peak_early_mv"
echo "peak_late_mv = $&peak_late_mv"
echo "held_fraction = $&held_fraction"
echo "residue_mv = $&residue_mv"
echo "supply_ma = $&supply_ma"
echo "gain = $&gain"
echo "trim_code = $&trim_code"
echo "end_cm_v = $&end_cm_v"
.endc
.end
