* correlator LO-only window with the foreground trim search
* The DAC's nominal step ratio and unit current and the pulse come from build/bench/sizing.spice, which make benches writes.
.include $ROOT/build/bench/sizing.spice

* Supplies, bias and common modes
VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 50u
VCM VCM 0 1.2
VRFP RFP 0 1.2
VRFN RFN 0 1.2

* Centred LO pulse of 144 mV p-p, at rest while lo_on = 0
.param lo_on=1 lo_cm=1.4 centre=3.75n
BLOP LOP 0 V={lo_cm} + {lo_on*amp/2}*(1 - 4*pi*((time - {centre})/{taum})^2)*exp(-2*pi*((time - {centre})/{taum})^2)
BLON LON 0 V={lo_cm} - {lo_on*amp/2}*(1 - 4*pi*((time - {centre})/{taum})^2)*exp(-2*pi*((time - {centre})/{taum})^2)

* Clear until 1.2 ns, integrate to 6.25 ns, read to 6.5 ns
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

* Run the final code once more with the LO at rest
alterparam code = $final_code
alterparam lo_on = 0
reset
tran 10p 6.5n
meas tran rest_outp find v(outp) at=6.25n
meas tran rest_outn find v(outn) at=6.25n
let rest = (rest_outp - rest_outn)*1000
let end_mv = $final_end
let trim_code = $final_code
let trim_ua = (2*trim_code - 1023)*v(nominal_unit)[0]*1e-3
let untrimmed_mv = $untrimmed
let lo_part_mv = end_mv - rest
let windows = $windows
let end_cm_v = $final_cm
echo "end_mv = $&end_mv"
echo "trim_code = $&trim_code"
echo "trim_ua = $&trim_ua"
echo "untrimmed_mv = $&untrimmed_mv"
echo "lo_part_mv = $&lo_part_mv"
echo "windows = $&windows"
echo "end_cm_v = $&end_cm_v"
.endc
.end
