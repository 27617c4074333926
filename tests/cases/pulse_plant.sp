* pulse bench plant, a behavioural multiplier into a capacitor
.subckt correlator VDD VSS RFP RFN LOP LON OUTP OUTN RST RSTB T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 IBIAS VCM

* Gains are in V/s for each V^2 of input product, and change at 2.8 ns and 4.7 ns so that the early,
* centred and late pulses each see their own. The offset and code step are end values in mV, as in
* trim_plant.sp, and the feedthroughs are in V/s for each V of input.
.param gain_early=6e10 gain_centre=6e10 gain_late=6e10 negative=1 offset_mv=0 step_mv=1.1 feed_rf=0 feed_lo=0 supply_ma=1 ron=1k leak_ns=1e6 cap=100f

* Decode the trim code
BCODE CODE VSS V=(512*v(t9,vss) + 256*v(t8,vss) + 128*v(t7,vss) + 64*v(t6,vss) + 32*v(t5,vss) + 16*v(t4,vss) + 8*v(t3,vss) + 4*v(t2,vss) + 2*v(t1,vss) + v(t0,vss))/v(vdd,vss)

* Integrate the product, offset and feedthrough
BPRODUCT VSS INT I={cap}*(time < 2.8e-9 ? {gain_early} : (time < 4.7e-9 ? {gain_centre} : {gain_late}))*v(rfp,rfn)*v(lop,lon)*(v(rfp,rfn)*v(lop,lon) < 0 ? {negative} : 1)
BOFFSET VSS INT I={1e-3*cap/5e-9}*({offset_mv} + {step_mv}*(v(code,vss) - 512))
BFEED VSS INT I={cap}*({feed_rf}*v(rfp,rfn) + {feed_lo}*v(lop,lon))
CINT INT VSS {cap}
RLEAK INT VSS {leak_ns*1e-9/cap}

* Clear through a switch that turns on with RST
BCLEAR INT VSS I=v(int,vss)*v(rst,vss)/(v(vdd,vss)*{ron})

* Drive OUTP from the integrator and hold OUTN at VCM
* Both are sources, so the bench's 10 fF loads do not add to cap.
BOUTP OUTP VSS V=v(vcm,vss) + v(int,vss)
BOUTN OUTN VSS V=v(vcm,vss)

* Draw the supply and sink the bias reference
BSUPPLY VDD VSS I={supply_ma*1e-3}
RIBIAS IBIAS VSS 10k
.ends
