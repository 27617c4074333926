* trim search plant, a behavioural current into a capacitor
* The case sets the offset and DAC gain (as end values in mV), the gain that the search is told, the
* reading noise (rms, in mV), the rail where the end value saturates and the LO's own part of the end value,
* which goes when the bench sets lo_on = 0.
.param code=512 lo_on=1
.param offset_mv=60 gain_mv=1.25 sized_mv=1.25 noise_mv=0 rail_mv=600 rail_power=6 lo_mv=0 unit_na=20 cap=100f
Bnominal_step nominal_step 0 V={sized_mv}
Bnominal_unit nominal_unit 0 V={unit_na}

* Integrate from 1.25 ns to 6.25 ns, and saturate softly at the rail
BINT 0 OUTP I={(offset_mv + lo_on*lo_mv + gain_mv*(code - 512))*1e-3*cap/5n}*(time > 1.25n)*(1 - (v(outp)*{1000/rail_mv})^{rail_power})
CINT OUTP 0 {cap}
RDC OUTP 0 1e12

* Add the reading noise as a pseudo-random function of the code, because trnoise draws afresh in every
* run whatever seed is set, and a test must repeat
VNOISE OUTN 0 {noise_mv*1e-3*sqrt(2)*sin(code*12.9898 + 78.233)}
