* trim search plant, a behavioural current into a capacitor
* The case sets the end value at code 512, the fine step, the fine steps that make one coarse step, an extra
* step at the middle coarse carry, the reading noise (rms, in mV), the rail where the end value saturates and
* the LO's own part of the end value, which goes when the bench sets lo_on = 0. The search is told only the
* design's ratio and unit current.
.param code=512 lo_on=1
.param offset_mv=60 step_mv=1.25 ratio=50.1 carry_mv=0 noise_mv=0 rail_mv=600 rail_power=6 lo_mv=0
.param design_ratio=50.1 unit_na=20 cap=100f
Bfine_per_coarse fine_per_coarse 0 V={design_ratio}
Bnominal_unit nominal_unit 0 V={unit_na}

* Integrate from 1.25 ns to 6.25 ns, and saturate softly at the rail
BINT 0 OUTP I={(offset_mv + lo_on*lo_mv + step_mv*(ratio*(floor(code/64) - 8) + code - 64*floor(code/64)) + carry_mv*(code > 511 ? 1 : 0))*1e-3*cap/5n}*(time > 1.25n)*(1 - (v(outp)*{1000/rail_mv})^{rail_power})
CINT OUTP 0 {cap}
RDC OUTP 0 1e12

* Add the reading noise as a pseudo-random function of the code, because trnoise draws afresh in every
* run whatever seed is set, and a test must repeat
VNOISE OUTN 0 {noise_mv*1e-3*sqrt(2)*sin(code*12.9898 + 78.233)}
