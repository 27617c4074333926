Sizing of the correlator
========================

The correlator cell is sized by code. The sizing takes each device size from gm/ID tables of the kit's 1.8 V FETs at tt, writes the cell as a netlist, and simulates it in ngspice at the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, each with its own passive corner). It then moves C_int, the reset switch, the trim DAC's coarse current, the CMFB's compensation capacitors, the tail's finger count and the bleed mirror's ratio toward their budgets, and repeats until nothing moves. A final pass adds 30 mismatch seeds at each corner. The schematic takes its sizes from the result.

Every figure of the cell in this guide comes from one run, ``make sizing`` at commit ea1b2a4, and each section names that run again where it quotes figures. The study core's figures, quoted for comparison, are the plan's. The schematic and its benches are not built yet. They will check the same figures on the drawn cell.

Running the sizing
------------------

You need ngspice on ``PATH`` and ``PDK_ROOT`` set to the kit, because the runs include the kit's corner sections and the mismatch estimate reads the kit's VT mismatch coefficients. Then run::

   make sizing

This runs ``python -m nepcorr.sizing --out build/sizing.json``. By default it starts one ngspice job for each CPU (``--jobs`` sets the count) and uses 30 seeds in the final pass (``--seeds``). Every run keeps its deck and its log under ``build/sizing/``, in one folder for each pass, corner and run.

The command prints one line for each pass of the loop, a line on the pulse, a line on the trim DAC and one table for each corner, and ends with ``wrote build/sizing.json``. A budget that does not close is printed in its corner's table on a line of its own that begins ``DOES NOT CLOSE``. Otherwise the table ends with ``all close at this corner``. It also prints the device table once, before the corner tables. Keep the printed output beside the json when you cite a run (for example ``make sizing | tee build/sizing.txt``).

``build/sizing.json`` holds the following.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - key
     - contents
   * - ``pulse``
     - tau_m, the half-power band, the share of the energy within 1 to 3 GHz, the correlation integral and the pulse's peak at 144 mV p-p
   * - ``design``
     - every field of the cell's ``Design`` (sizes in um, finger counts, ratios and IBIAS)
   * - ``notes``
     - the bias targets behind some sizes (the IBIAS finger's VGS, the NMOS cascode's VGS, the VCASP target and the loads' VSG)
   * - ``devices``
     - every transistor with its part, model, W, L, fingers and terminals
   * - ``capacitors``
     - every MiM capacitor with its part, terminals, W and L
   * - ``dac``
     - the trim DAC's structure, its unit finger and its device area
   * - ``gate_area_um2``
     - the gate area of the whole cell
   * - ``corners``
     - every figure of every corner, unrounded
   * - ``misses``
     - the budgets that do not close, for each corner
   * - ``history``
     - the options of each pass of the loop and the leaky peak that each pass gave at each corner

The gm/ID tables are made by a separate command::

   make tables

This runs ``python -m nepcorr.gmid sweep --out nepcorr/tables`` and writes one CSV file for each device and corner (ten files). The tables are committed and CI does not sweep them, so you run ``make tables`` only when the kit's models change. Their axes are given under `The gm/ID tables`_.

Sized values
------------

The sizes below are those of the run of ``make sizing`` at commit ea1b2a4, read from the ``devices`` and ``capacitors`` entries of its json. Sizes do not change with the corner.

Devices
~~~~~~~

W is the total width of a device, split over its fingers. The trim DAC's bits are MDAC0 to MDAC9, each with its steering pair (MSTP, MSTN) and its inverter (MINVN, MINVP).

=======  =============  ======  ======  =======
device   part           W (um)  L (um)  fingers
=======  =============  ======  ======  =======
MNREF    tail mirror    10.08   0.5     2
MTAIL    tail mirror    307.44  0.5     61
MNBLEED  bias branches  10.45   0.5     2
MNCASP   bias branches  5.04    0.5     1
MNCASN   bias branches  5.04    0.5     1
MRFP     RF pair        22.6    0.15    5
MRFN     RF pair        22.6    0.15    5
MBREF    bleed sources  5.66    0.5     2
MBREFC   bleed sources  5.66    0.3     2
MBA      bleed sources  65.09   0.5     23
MBAC     bleed sources  65.09   0.3     23
MBB      bleed sources  65.09   0.5     23
MBBC     bleed sources  65.09   0.3     23
MQ1      LO quad        25.2    0.5     4
MQ2      LO quad        25.2    0.5     4
MQ3      LO quad        25.2    0.5     4
MQ4      LO quad        25.2    0.5     4
MCNP     NMOS cascodes  33.18   0.3     7
MCNN     NMOS cascodes  33.18   0.3     7
MLP      loads          33.36   0.5     5
MLN      loads          33.36   0.5     5
MCPP     PMOS cascodes  71.44   0.3     15
MCPN     PMOS cascodes  71.44   0.3     15
MBCASP   bias branches  1.53    0.5     1
MBCASN   bias branches  2.12    0.5     1
MTRP     CMFB           2       2       2
MTRN     CMFB           2       2       2
MTRC1    CMFB           3       2       3
MTRC2    CMFB           3       2       3
MCMA     CMFB           9.68    0.5     2
MCMB     CMFB           14.52   0.5     3
MPMA     CMFB           23.48   0.5     2
MPMB     CMFB           23.48   0.5     2
MPMG     CMFB           6.88    0.5     1
MPBCM    bias branches  2.83    0.5     1
MCMR     bias branches  4.84    0.5     1
MTRR     bias branches  2       2       2
MSWN     reset switch   2       0.15    2
MSWP     reset switch   13.5    0.15    2
MSWNDP   reset switch   1       0.15    1
MSWPDP   reset switch   6.75    0.15    1
MSWNDN   reset switch   1       0.15    1
MSWPDN   reset switch   6.75    0.15    1
MNDACC   trim DAC       1.27    0.5     1
MDACFR   trim DAC       3       1       1
MNFINE   trim DAC       5.04    2       1
MNDACF   trim DAC       0.42    2       1
MDACCM   trim DAC       12      1       4
MDACFM   trim DAC       12      1       4
MDAC0    trim DAC       3       1       1
MSTP0    trim DAC       0.42    0.15    1
MSTN0    trim DAC       0.42    0.15    1
MINVN0   trim DAC       0.42    0.15    1
MINVP0   trim DAC       0.84    0.15    1
MDAC1    trim DAC       6       1       2
MSTP1    trim DAC       0.42    0.15    1
MSTN1    trim DAC       0.42    0.15    1
MINVN1   trim DAC       0.42    0.15    1
MINVP1   trim DAC       0.84    0.15    1
MDAC2    trim DAC       12      1       4
MSTP2    trim DAC       0.42    0.15    1
MSTN2    trim DAC       0.42    0.15    1
MINVN2   trim DAC       0.42    0.15    1
MINVP2   trim DAC       0.84    0.15    1
MDAC3    trim DAC       24      1       8
MSTP3    trim DAC       0.42    0.15    1
MSTN3    trim DAC       0.42    0.15    1
MINVN3   trim DAC       0.42    0.15    1
MINVP3   trim DAC       0.84    0.15    1
MDAC4    trim DAC       48      1       16
MSTP4    trim DAC       0.42    0.15    1
MSTN4    trim DAC       0.42    0.15    1
MINVN4   trim DAC       0.42    0.15    1
MINVP4   trim DAC       0.84    0.15    1
MDAC5    trim DAC       96      1       32
MSTP5    trim DAC       0.42    0.15    1
MSTN5    trim DAC       0.42    0.15    1
MINVN5   trim DAC       0.42    0.15    1
MINVP5   trim DAC       0.84    0.15    1
MDAC6    trim DAC       3       1       1
MSTP6    trim DAC       0.42    0.15    1
MSTN6    trim DAC       0.42    0.15    1
MINVN6   trim DAC       0.42    0.15    1
MINVP6   trim DAC       0.84    0.15    1
MDAC7    trim DAC       6       1       2
MSTP7    trim DAC       0.42    0.15    1
MSTN7    trim DAC       0.42    0.15    1
MINVN7   trim DAC       0.42    0.15    1
MINVP7   trim DAC       0.84    0.15    1
MDAC8    trim DAC       12      1       4
MSTP8    trim DAC       0.42    0.15    1
MSTN8    trim DAC       0.42    0.15    1
MINVN8   trim DAC       0.42    0.15    1
MINVP8   trim DAC       0.84    0.15    1
MDAC9    trim DAC       24      1       8
MSTP9    trim DAC       0.42    0.15    1
MSTN9    trim DAC       0.42    0.15    1
MINVN9   trim DAC       0.42    0.15    1
MINVP9   trim DAC       0.84    0.15    1
=======  =============  ======  ======  =======

The gate area is 780 um², of which the trim DAC takes 276 um².

Capacitors
~~~~~~~~~~

All four capacitors are MiM capacitors of the mim_array primitive.

.. list-table::
   :header-rows: 1
   :widths: 12 24 22 22

   * - capacitor
     - part
     - terminals
     - W by L (um)
   * - CINT0
     - integrating capacitor
     - OUTP to OUTN
     - 2.29 by 2.29
   * - CINT1
     - integrating capacitor
     - OUTN to OUTP
     - 2.29 by 2.29
   * - CCP
     - CMFB compensation
     - G to OUTP
     - 6.08 by 6.08
   * - CCN
     - CMFB compensation
     - G to OUTN
     - 6.08 by 6.08

In the run at commit ea1b2a4, C_int (both halves together) was 23.8 fF at tt, 28.7 fF at ss_cold and ss_hot (high MiM corner) and 19.6 fF at ff_cold and ff_hot (low MiM corner).

Currents
~~~~~~~~

The measured currents below are those that ``make sizing`` printed at commit ea1b2a4, as the range over the five corners with tt in parentheses. The design values are set by the sizes.

.. list-table::
   :header-rows: 1
   :widths: 26 26 38

   * - current
     - value
     - set by
   * - IBIAS
     - 50 uA
     - the input, into the 2 fingers of MNREF, so 25 uA for each finger of 5.04/0.5 um
   * - tail I_T
     - 1392 to 1413 uA (1406 uA)
     - 61 IBIAS fingers in MTAIL
   * - bleed, each side
     - 567 to 585 uA (578 uA)
     - 23 fingers of the bleed mirror against its 2 reference fingers, fed by MNBLEED
   * - quad, each side
     - 121.7 to 129.4 uA (125.2 uA)
     - the tail's half less the bleed
   * - loads, both together
     - 221 to 238 uA (230 uA)
     - the CMFB through MPMG, the loads' master
   * - CMFB, from VDD
     - 125 to 130 uA (128 uA)
     - 50 uA in the sensed pair and 75 uA in the reference pair at balance, with 25 uA in MPMG
   * - bias branches, from VDD
     - 76 to 78 uA (77 uA)
     - 25 uA each for VCASP, VCASN and the VBCM replica
   * - trim DAC, from VDD
     - 23 to 30 uA (27 uA)
     - the coarse master's feed from IBIAS (MNDACC)
   * - supply
     - 1.698 to 1.728 mA (1.717 mA)
     - the sum of the above and IBIAS, read at VDD, because the runs' IBIAS source hangs from VDD

Bias nodes
~~~~~~~~~~

Every bias node of the cell is printed at every corner with its distance from the nearer rail. The figures are those of ``make sizing`` at commit ea1b2a4, in volts.

.. list-table::
   :header-rows: 1
   :widths: 10 34 9 9 9 9 9

   * - node
     - drives
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - IBIAS
     - the NMOS mirror (tail, bias slaves, MNDACC)
     - 0.749
     - 0.797
     - 0.745
     - 0.761
     - 0.708
   * - PBLEED
     - the bleed mirror and the VBCM replica's PMOS
     - 0.474
     - 0.375
     - 0.521
     - 0.419
     - 0.569
   * - G
     - the loads, set by the CMFB
     - 0.605
     - 0.489
     - 0.675
     - 0.523
     - 0.715
   * - VCASP
     - the PMOS cascodes
     - 0.379
     - 0.294
     - 0.410
     - 0.344
     - 0.466
   * - VCASN
     - the NMOS cascodes
     - 1.663
     - 1.667
     - 1.651
     - 1.678
     - 1.664
   * - VBCM
     - the CMFB's common-gate NMOS
     - 1.029
     - 1.018
     - 1.142
     - 0.940
     - 1.021
   * - VDACC
     - the coarse DAC's unit fingers
     - 0.724
     - 0.618
     - 0.803
     - 0.635
     - 0.819
   * - VDACF
     - the fine DAC's unit fingers
     - 0.949
     - 0.806
     - 1.068
     - 0.807
     - 1.064
   * - NFINE
     - the 12:1 NMOS mirror of the fine reference
     - 0.598
     - 0.656
     - 0.572
     - 0.631
     - 0.549
   * - CMA
     - the CMFB's PMOS mirror
     - 0.663
     - 0.547
     - 0.733
     - 0.582
     - 0.768

VCASN is the node nearest a rail at every corner, 122 mV below VDD at ff_cold and 133 to 149 mV at the others. Every other node lies at least 294 mV inside the rails (VCASP at ss_cold).

Design choices
--------------

Pulse
~~~~~

tau_m is chosen to maximise the pulse's energy within 1 to 3 GHz while its half-power band stays inside that range. In the run at commit ea1b2a4 this gave tau_m = 0.468 ns, a half-power band of 1.053 to 2.460 GHz and 89.7% of the energy within 1 to 3 GHz. At 144 mV p-p the correlation integral of two synchronized pulses is 1.738e-12 V²s.

Tail and bleeds
~~~~~~~~~~~~~~~

IBIAS (50 uA) enters 2 reference fingers, so each IBIAS finger of 5.04/0.5 um carries 25 uA. The tail is 61 such fingers. The finger count is set by the sizing loop so that I_T is 1.4 mA at tt with the tail at its own VDS, which is lower than the reference's. The first pass used 56 fingers, the nominal count for 1.4 mA.

The bleeds are 23 fingers a side of a PMOS cascode mirror whose cascode gates are tied to VSS. Its master is fed by an NMOS slave of the IBIAS mirror (MNBLEED), and that slave is scaled by 1.037 so that the quad current is 125 uA a side at tt. The quad current is the difference of two large currents (the tail's half and the bleed), so small errors in either mirror move it by a large share. The loop sets the tail count and the slave's scale together.

RF pair
~~~~~~~

The RF pair (22.6/0.15 um, 5 fingers) is sized at a gm/ID of 8. This is low enough that its VGS leaves the pair's VDS above the tail's. In the run at commit ea1b2a4 the pair's VDS at tt was 0.316 V (quad source node 0.585 V, tail node 0.269 V). The RF pair and the tail share the room between the quad source node and VSS, so they trade headroom when the RF common mode moves. The sizing therefore prints the least VDS - VDSAT and the quad current with the RF common mode 50 mV low and high.

Quad
~~~~

The quad devices (25.2/0.5 um, 4 fingers) are sized at a gm/ID of 15 with a VDS target of 0.22 V. A higher gm/ID raised the pulse gain K. With the quad at gm/ID 13, the leaky peak at ss_hot fell under the margin of 1.4 during the sizing's development. Raising the quad's gm/ID is the plan's own lever for the peak at ss 85 C (the plan, section Risks).

LO common mode and VCASN
~~~~~~~~~~~~~~~~~~~~~~~~

The LO common mode is 1.40 V, where the plan's study core used 1.50 V. VCASN is made by a PMOS in triode with its gate at VSS (MBCASN, 2.12/0.5 um), fed 25 uA by an IBIAS slave, and aimed at 1.675 V at tt. The NMOS cascodes' width (33.18/0.3 um, 7 fingers) is solved so that the quad keeps its VDS target of 0.22 V under that gate voltage. The json's notes give the resulting cascode VGS as 0.885 V over a quad drain of 0.790 V.

This answers the design review, finding V1, where the study core's cascode gate sat above the supply. In the run at commit ea1b2a4 VCASN was 1.651 to 1.678 V (1.663 V at tt), and every bias node lay at least 0.1 V inside the rails at every corner. The least distance for each corner was 137 mV (tt), 133 mV (ss_cold), 149 mV (ss_hot), 122 mV (ff_cold) and 136 mV (ff_hot), each at VCASN.

Loads and PMOS cascodes
~~~~~~~~~~~~~~~~~~~~~~~

The loads (33.36/0.5 um, 5 fingers) are sized at a gm/ID of 8 with a VSD target of 0.35 V. They carry the quad current less half of the trim DAC's current, which enters the loads' drains. The PMOS cascodes (71.44/0.3 um, 15 fingers) are sized at a gm/ID of 12, which keeps them in saturation with the RF common mode 50 mV low. VCASP comes from a diode-connected PMOS (MBCASP, 1.53/0.5 um) fed 25 uA and sized so that its VSG equals the cascode's VSG plus the load's VSD target. The json's notes give the VCASP target as 0.357 V.

CMFB
~~~~

Two triode NMOS sense the outputs (MTRP and MTRN, gates at OUTP and OUTN) and two triode NMOS carry the reference (MTRC1 and MTRC2, gates at VCM). Each pair sits under a common-gate NMOS at VBCM (MCMA over the sensed pair, MCMB over the reference pair). VBCM comes from a replica of the sensed branch (MPBCM, MCMR and MTRR), fed from the bleed mirror. A PMOS mirror (MPMA, MPMB) copies the sensed current into node G. A diode-connected PMOS at G (MPMG) takes the difference of the reference and the sensed currents, I_B - I_A = 25 uA, and is the master of the loads, which have five fingers to its one. At balance the sensed pair carries 50 uA and the reference pair 75 uA.

Without compensation the common-mode loop was unstable, and a 5 uA common-mode step rang. MiM capacitors from G to each output (CCP and CCN) are therefore sized for an overshoot of 15 to 30% after a common-mode step at the worst corner. In the run at commit ea1b2a4 the 5 uA step gave an overshoot of 0.09 (ss_cold) to 0.22 (ss_hot) and a common-mode shift of 13.8 to 17.4 mV.

G is a ground for the differential signal, so these capacitors integrate the signal too. They count in C_eff, and they are much larger than C_int (6.08 by 6.08 um each, against two halves of 2.29 by 2.29 um). In the run at commit ea1b2a4 C_int was only a fifth to a quarter of C_eff (23.8 of 109.6 fF at tt). The rest is the compensation capacitors, the devices at the outputs and the 10 fF that the runs place on each output in place of the track-and-hold.

This is a change from the plan's parts table (the plan, section The correlator), which lists no compensation capacitors. The CMFB part now holds two MiM capacitors as well as its transistors.

C_int
~~~~~

C_int is adjusted by the loop. When the worst corner's leaky peak gives a margin outside 1.4 to 1.7 over 100 mV, the loop rescales the side of C_int's MiM unit so that the margin lands near 1.5. The side never goes below 2 um, the smallest MiM unit that the mim_array primitive draws. C_int is split into two anti-parallel halves across OUTP and OUTN. Its final unit is 2.29 by 2.29 um.

Reset switch
~~~~~~~~~~~~

The reset switch is a transmission gate of an NMOS of 2/0.15 um and a PMOS of 13.5/0.15 um, each in 2 fingers, with half-size dummies on each output. The loop widened the PMOS by 1.3 times at each pass (8.0, then 10.4, then 13.5 um) until the residue at the worst corner (ss_cold) was under 0.8 of its 2.5 mV budget. R_on is taken from the netlist of the reset_switch primitive at these sizes, through the R_on run of nepcorr.analysis.switch: a DC sweep of the closed switch and its dummies with both ends at VCM and the n-well at 1.8 V, at the corner's process and temperature.

The residue at 7.50 ns is modelled as the window's end value, leaked until the next clear and then discharged through R_on·C_eff, plus one fine step of trim current through R_on. In the run at commit ea1b2a4 it was 0.627 mV at ss_cold, with R_on of 1366 ohm and R_on·C_eff of 0.164 ns. The other corners left under 0.03 mV.

Trim DAC
~~~~~~~~

The trim DAC has 10 bits, split into a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from one unit finger of 3/1 um.

- The coarse DAC holds 15 unit fingers (1, 2, 4 and 8 for TRIM6 to TRIM9) at VDACC. Its master is 4 unit fingers, fed from IBIAS by MNDACC.
- The fine DAC holds 63 unit fingers (1 to 32 for TRIM0 to TRIM5) at VDACF. Its master is 4 unit fingers, fed by one unit finger at VDACC through an NMOS mirror of 14:1, whose diode is 14 separate devices (MNFINE0 to MNFINE13) of the slave's own size, 0.42/2 um (MNDACF).
- Each bit has one PMOS steering pair of 0.42/0.15 um into the loads' drains (YP and YN) and one inverter for its complement.

A fine finger therefore nominally carries 1/56 of a coarse one, and the 63 fine fingers cover a coarse step with room. In the run at commit ea1b2a4 the diode was one device of 5.04/2 um with one finger against the 12:1 of that run, and the fine range was 1.24 (ss_cold) to 1.76 (ff_cold) times a coarse step. The kit's ss and ff corners follow a device's total width, so a diode of 5.04 um total width (tried as 12 fingers of 0.42 um) divided by 13.9 at ss_cold and by 9.3 at ff_cold, while twelve separate devices of 0.42 um divide by 12 at every corner to within the VDS difference of the two sides. With the repeated diode and the division widened to 14:1, ``make sizing`` at commit 420eb41 gave a fine range of 1.19 (ff_cold) to 1.31 (ss_hot) coarse steps, a fine code step of 0.83 mV (ss_cold) to 1.36 mV (ff_hot), and a DAC range of ±17.4 uA (ss_cold) to ±22.0 uA (ff_hot), with 277 um² of device area. The other figures and the tables of this guide are those of the run at commit ea1b2a4. The DAC's device area was 276 um², under the plan's 300 um² (the plan, section Offset).

The loop sets the coarse current so that the DAC's range is 5 Pelgrom sigma of the difference current at the worst corner, unless the fine code step would then pass 0.92 of its 2.5 mV budget. In this run the range set the current. The narrowest range was ±17.4 uA at ss_cold, against a largest Pelgrom sigma of 3.45 uA at ff_cold.

Two figures describe one code, and they differ. The LSB used for ``trim_ua`` is the mean slope over the whole range, (difference current at code 1023 less that at code 0) / (2·1023), and was 17.0 to 22.1 nA. The code step of the budget is the fine step, one fine finger, which is larger (20.8 to 38.2 nA) because the fine range passes a coarse step. For the same reason the difference current steps back at each coarse carry. The least code-to-code step in the json (``dac_min_code_step_na``) is negative at every corner, -359 nA at ss_cold to -1154 nA at ff_cold.

The coarse unit target in the ``sizing pass`` lines (1689 nA in the last pass) is the current for which the coarse master was sized from the tt tables. The DAC run measured a coarse step of 1074 to 1372 nA (1233 nA at tt). Because the loop rescales that target from the measured range and code step, the gap between the two does not affect the result.

The sizing loop
~~~~~~~~~~~~~~~

Each pass sizes the cell from the tt tables with the current options, runs every corner without mismatch, and moves the options once.

- The tail's finger count and the bleed slave's scale are set for I_T of 1.4 mA and a quad current of 125 uA a side at tt.
- C_int is rescaled when the worst leaky peak gives a margin outside 1.4 to 1.7.
- The compensation capacitors' side grows by 1.15 times when the worst overshoot is over 30%, and shrinks by 0.92 times when it is under 15%.
- The reset switch's PMOS widens by 1.3 times when the worst residue is over 0.8 of its budget.
- The coarse current is rescaled for a range of 5 Pelgrom sigma at the worst corner, limited by 0.92 of the code step budget.

The loop stops when no option moves, or after 7 passes. A final pass then runs the same design with 30 mismatch seeds at each corner. The loop was first run at commit 3e7945f from the starting options of that code (C_int side 2.7 um, switch PMOS 8 um, coarse unit target 1250 nA), and it printed these lines.

::

   sizing pass 1: C_int side 2.70 um, switch PMOS 8.0 um, coarse unit 1250 nA
   sizing pass 2: C_int side 2.70 um, switch PMOS 10.4 um, coarse unit 1474 nA
   sizing pass 3: C_int side 2.70 um, switch PMOS 13.5 um, coarse unit 1689 nA
   sizing pass 4: C_int side 2.29 um, switch PMOS 13.5 um, coarse unit 1689 nA
   final pass with 30 mismatch seeds at each corner

Its json's ``history`` holds the other options and the leaky peak of each pass. The code now starts the loop from the options that this run converged to, so ``make sizing`` at commit ea1b2a4 confirms them in one pass (``sizing pass 1: C_int side 2.29 um, switch PMOS 13.5 um, coarse unit target 1689 nA``) before its final pass. The design and every figure other than the supply line are the same in both runs.

.. list-table::
   :header-rows: 1
   :widths: 8 11 11 11 10 10 11 12 12

   * - pass
     - C_int side (um)
     - switch PMOS (um)
     - coarse unit (nA)
     - tail fingers
     - bleed scale
     - compensation side (um)
     - leaky peak at tt (mV)
     - leaky peak at ss_hot (mV)
   * - 1
     - 2.70
     - 8.0
     - 1250
     - 56
     - 1.000
     - 5.00
     - 217.1
     - 163.7
   * - 2
     - 2.70
     - 10.4
     - 1474
     - 61
     - 1.045
     - 5.75
     - 206.9
     - 154.5
   * - 3
     - 2.70
     - 13.5
     - 1689
     - 61
     - 1.037
     - 6.61
     - 186.1
     - 138.4
   * - 4
     - 2.29
     - 13.5
     - 1689
     - 61
     - 1.037
     - 6.08
     - 212.4
     - 158.5

After pass 1 the tail went from 56 to 61 fingers and the bleed slave to 1.045. The switch was widened because the residue was over 2 mV at its worst corner, the coarse current was raised for the range, and the compensation capacitors grew because the overshoot was over 30%. After pass 2 the bleed slave settled at 1.037, and the switch, the coarse current and the compensation capacitors grew once more for the same reasons. A wider switch and larger compensation capacitors add to C_eff, and over these passes the leaky peak at ss_hot fell from 163.7 to 138.4 mV, under the margin of 1.4. After pass 3 the loop therefore cut C_int's side from 2.70 to 2.29 um, and it shrank the compensation capacitors because the overshoot had fallen under 15%. Pass 4 moved nothing, so the loop stopped, and the final pass gave the same leaky peak of 158.5 mV at ss_hot.

Later code starts the loop from the options with which this run ended, so a run that changes nothing confirms them in one pass.

The gm/ID tables
~~~~~~~~~~~~~~~~

Each table holds one device (nfet_01v8 or pfet_01v8) at one corner, swept in ngspice on a reference device of W = 2 um in one finger, drawn without ad, as, pd or ps as the project's netlists draw it. Every quantity is given per um of width.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - axis
     - values
   * - L
     - 0.15, 0.3, 0.5, 1, 2 and 4 um
   * - VGS
     - 0 to 1.8 V in steps of 0.05 V
   * - VDS
     - 0.05, 0.15, 0.3, 0.45, 0.6, 1.0 and 1.8 V
   * - VSB
     - 0, 0.3, 0.6, 0.9 and 1.2 V for the NMOS, 0, 0.3 and 0.6 V for the PMOS
   * - quantities
     - id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd and cdd, with gm/id, gm/gds and ft derived

For the PMOS the axes hold VSG, VSD and VBS, and every column is a magnitude. The capacitances add the overlap terms and the drain junction to ngspice's intrinsic values. The reader interpolates in VGS, in the logarithm of VDS and in VSB, and takes id, gm, gds, gmb and the capacitances on a log scale. It does not interpolate between lengths, so every device of the cell is sized at one of the six lengths. A lookup at a gm/ID target takes the crossing on the strong-inversion side of the gm/ID peak. Each file's first line names the command that wrote it, and its second line the axes and the kit's library.

Known limits of the models
--------------------------

- The noise of one window counts the drain thermal noise of each output's load and its two quad devices, 4kT·γ·gm with γ = 1, integrated over the window with the leak. The cascodes, the CMFB and the DAC are not counted.
- The Pelgrom estimate of the difference current counts the quad devices, the loads and the trim DAC only, with the kit's VT mismatch term. The 30 seeds simulate every device with the kit's own mismatch models, and they give the sigma behind the DAC-range budget and the untrimmed end value.
- The kit's 1.8 V FET models have their mulu0 and deltox lines commented out, so neither the corners nor the mismatch seeds carry a mobility or oxide-thickness offset of that kind.
- K is taken from DC transfers of the RF pair and one quad pair at the cell's own node voltages, driven by the pulse. Device capacitance plays no part in it.
- Each output carries 10 fF in place of the track-and-hold, as in the benches.

Open points
-----------

The quad current varies a great deal with mismatch. Over the 30 seeds of the run at commit ea1b2a4 its sigma was 17.9 to 21.7 uA a side, on a mean of 120.4 to 128.0 uA. This spread is the common mode of the bleed and tail mirrors' own mismatch. The CMFB absorbs it at the outputs, but it moves K, and the peak follows the quad current. The leaky peak and its margin are computed without mismatch only, so how far the peak at ss_hot moves over the seeds is still open.

The mean difference current over the 30 seeds was -0.66 to -1.46 uA, negative at every corner. The trim absorbs it, but the sizing does not say where it comes from.

The DAC's code-to-current map steps back at each coarse carry, by design. A code sweep of the drawn DAC will therefore not be monotonic across a coarse carry, and the trim search must allow for two codes that give nearly the same current.

Corner tables
-------------

These are the five tables exactly as ``make sizing`` printed them at commit ea1b2a4, with the pulse line and the trim DAC line that came before them.

::

   pulse: tau_m 0.468 ns, half-power band 1.053 to 2.460 GHz, 89.7% of the energy within 1 to 3 GHz, integral 1.738e-12 V2s at 144 mV p-p
   trim DAC: coarse 4 bits of unit fingers at VDACC, fine 6 bits of unit fingers at VDACF, one PMOS steering pair and an inverter for each bit, unit finger 3/1 um, device area 276 um2

tt
~~

::

   | quantity                                 | value |
   | ---------------------------------------- | --- |
   | tau_m                                    | 0.468 ns |
   | tail current I_T                         | 1406 uA |
   | I_T at RF CM -50 / +50 mV                | 1385 / 1422 uA |
   | bleed current, each side                 | 578 uA |
   | quad current, each side                  | 125.2 uA |
   | quad current at RF CM -50 / +50 mV       | 114.9 / 133.3 uA |
   | quad current over seeds, mean / sigma    | 123.8 / 19.67 uA |
   | tail node                                | 0.269 V |
   | quad source node                         | 0.585 V |
   | output common mode                       | 1.191 V |
   | bias node IBIAS                          | 0.749 V (749 mV from a rail) |
   | bias node PBLEED                         | 0.474 V (474 mV from a rail) |
   | bias node G                              | 0.605 V (605 mV from a rail) |
   | bias node VCASP                          | 0.379 V (379 mV from a rail) |
   | bias node VCASN                          | 1.663 V (137 mV from a rail) |
   | bias node VBCM                           | 1.029 V (771 mV from a rail) |
   | bias node VDACC                          | 0.724 V (724 mV from a rail) |
   | bias node VDACF                          | 0.949 V (851 mV from a rail) |
   | bias node NFINE                          | 0.598 V (598 mV from a rail) |
   | bias node CMA                            | 0.663 V (663 mV from a rail) |
   | least VDS - VDSAT, tail                  | 142 mV (MTAIL) |
   | least VDS - VDSAT, quad source           | 169 mV (MRFP) |
   | least VDS - VDSAT, quad                  | 102 mV (MQ2) |
   | least VDS - VDSAT, output                | 158 mV (MCPN) |
   | least VDS - VDSAT, loads                 | 95 mV (MLN) |
   | least VDS - VDSAT, trim DAC              | 85 mV (MDAC9) |
   | least VDS - VDSAT, any                   | 85 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV  | 89 mV (MDAC9) / 82 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV | 1.222 / 1.167 V |
   | C_int (corner's MiM)                     | 23.8 fF |
   | C_eff                                    | 109.6 fF (109.1 fF without the DAC) |
   | g_o, quad and NMOS cascode               | 1.05 uS |
   | g_o, load and PMOS cascode               | 0.76 uS |
   | g_o, trim DAC through the PMOS cascode   | 0.05 uS |
   | g_o, reset switch (open)                 | 0.00 uS |
   | g_o, sum                                 | 1.85 uS |
   | g_o, each output (AC)                    | 1.83 uS (1.76 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023            | 119.5 / 119.7 / 119.5 ns |
   | DAC at a load drain                      | 2.040 uS, 11.86 fF |
   | DAC share of g_o / of C_eff              | 4.0% / 0.43% (budgets 10% / 3%) |
   | K, pulse / small signal / tables         | 26.90 / 33.95 / 35.59 mA/V2 |
   | V_ideal                                  | 213.3 mV |
   | leaky peak, margin over 100 mV           | 212.4 mV, 2.12 |
   | held fraction at 6.25 ns                 | 0.983 |
   | R_on, R_on C_eff                         | 659 ohm, 0.072 ns |
   | residue at 7.50 ns                       | 0.019 mV |
   | DAC unit (LSB), fine step, coarse step   | 19.7, 28.7, 1233 nA |
   | DAC fine range over a coarse step        | 1.47 |
   | DAC range                                | -20.1 to 20.1 uA |
   | code step (fine) / LSB step              | 1.28 / 0.88 mV |
   | trimmed residual (0.6 code step)         | 0.77 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)     | 2.91 uA (2.04, 2.06, 0.23) |
   | sigma dI, 30 seeds (mean)                | 2.29 uA (-0.98 uA) |
   | untrimmed end value at 3 sigma           | 175 mV |
   | DAC range in sigma                       | 8.8 |
   | range used at 4.5 sigma                  | 0.51 |
   | noise of one window                      | 2.19 mV rms |
   | CMFB, 5 uA step: shift, overshoot        | 15.3 mV, 0.16 |
   | supply                                   | 1.717 mA (bleed sources 1206 uA, loads 230 uA, bias branches 77 uA, CMFB 128 uA, trim DAC 27 uA, IBIAS 50 uA) |
   | budgets                                  | all close at this corner |

ss_cold
~~~~~~~

::

   | quantity                                 | value |
   | ---------------------------------------- | --- |
   | tau_m                                    | 0.468 ns |
   | tail current I_T                         | 1392 uA |
   | I_T at RF CM -50 / +50 mV                | 1365 / 1411 uA |
   | bleed current, each side                 | 570 uA |
   | quad current, each side                  | 126.1 uA |
   | quad current at RF CM -50 / +50 mV       | 113.1 / 135.7 uA |
   | quad current over seeds, mean / sigma    | 124.4 / 21.74 uA |
   | tail node                                | 0.222 V |
   | quad source node                         | 0.540 V |
   | output common mode                       | 1.181 V |
   | bias node IBIAS                          | 0.797 V (797 mV from a rail) |
   | bias node PBLEED                         | 0.375 V (375 mV from a rail) |
   | bias node G                              | 0.489 V (489 mV from a rail) |
   | bias node VCASP                          | 0.294 V (294 mV from a rail) |
   | bias node VCASN                          | 1.667 V (133 mV from a rail) |
   | bias node VBCM                           | 1.018 V (782 mV from a rail) |
   | bias node VDACC                          | 0.618 V (618 mV from a rail) |
   | bias node VDACF                          | 0.806 V (806 mV from a rail) |
   | bias node NFINE                          | 0.656 V (656 mV from a rail) |
   | bias node CMA                            | 0.547 V (547 mV from a rail) |
   | least VDS - VDSAT, tail                  | 121 mV (MTAIL) |
   | least VDS - VDSAT, quad source           | 193 mV (MRFP) |
   | least VDS - VDSAT, quad                  | 125 mV (MQ2) |
   | least VDS - VDSAT, output                | 225 mV (MCPN) |
   | least VDS - VDSAT, loads                 | 75 mV (MLN) |
   | least VDS - VDSAT, trim DAC              | 59 mV (MDAC9) |
   | least VDS - VDSAT, any                   | 59 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV  | 63 mV (MDAC9) / 56 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV | 1.217 / 1.155 V |
   | C_int (corner's MiM)                     | 28.7 fF |
   | C_eff                                    | 119.8 fF (119.4 fF without the DAC) |
   | g_o, quad and NMOS cascode               | 0.81 uS |
   | g_o, load and PMOS cascode               | 0.73 uS |
   | g_o, trim DAC through the PMOS cascode   | 0.06 uS |
   | g_o, reset switch (open)                 | 0.00 uS |
   | g_o, sum                                 | 1.60 uS |
   | g_o, each output (AC)                    | 1.57 uS (1.50 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023            | 152.2 / 152.6 / 152.2 ns |
   | DAC at a load drain                      | 2.985 uS, 14.37 fF |
   | DAC share of g_o / of C_eff              | 4.7% / 0.35% (budgets 10% / 3%) |
   | K, pulse / small signal / tables         | 32.50 / 42.61 / 46.29 mA/V2 |
   | V_ideal                                  | 235.7 mV |
   | leaky peak, margin over 100 mV           | 235.0 mV, 2.35 |
   | held fraction at 6.25 ns                 | 0.987 |
   | R_on, R_on C_eff                         | 1366 ohm, 0.164 ns |
   | residue at 7.50 ns                       | 0.627 mV |
   | DAC unit (LSB), fine step, coarse step   | 17.0, 20.8, 1074 nA |
   | DAC fine range over a coarse step        | 1.24 |
   | DAC range                                | -17.4 to 17.4 uA |
   | code step (fine) / LSB step              | 0.85 / 0.70 mV |
   | trimmed residual (0.6 code step)         | 0.51 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)     | 3.33 uA (2.38, 2.32, 0.24) |
   | sigma dI, 30 seeds (mean)                | 2.59 uA (-0.68 uA) |
   | untrimmed end value at 3 sigma           | 174 mV |
   | DAC range in sigma                       | 6.7 |
   | range used at 4.5 sigma                  | 0.67 |
   | noise of one window                      | 1.91 mV rms |
   | CMFB, 5 uA step: shift, overshoot        | 13.8 mV, 0.09 |
   | supply                                   | 1.698 mA (bleed sources 1189 uA, loads 235 uA, bias branches 76 uA, CMFB 126 uA, trim DAC 23 uA, IBIAS 50 uA) |
   | budgets                                  | all close at this corner |

ss_hot
~~~~~~

::

   | quantity                                 | value |
   | ---------------------------------------- | --- |
   | tau_m                                    | 0.468 ns |
   | tail current I_T                         | 1413 uA |
   | I_T at RF CM -50 / +50 mV                | 1386 / 1432 uA |
   | bleed current, each side                 | 585 uA |
   | quad current, each side                  | 121.7 uA |
   | quad current at RF CM -50 / +50 mV       | 108.4 / 131.1 uA |
   | quad current over seeds, mean / sigma    | 120.4 / 18.16 uA |
   | tail node                                | 0.254 V |
   | quad source node                         | 0.593 V |
   | output common mode                       | 1.205 V |
   | bias node IBIAS                          | 0.745 V (745 mV from a rail) |
   | bias node PBLEED                         | 0.521 V (521 mV from a rail) |
   | bias node G                              | 0.675 V (675 mV from a rail) |
   | bias node VCASP                          | 0.410 V (410 mV from a rail) |
   | bias node VCASN                          | 1.651 V (149 mV from a rail) |
   | bias node VBCM                           | 1.142 V (658 mV from a rail) |
   | bias node VDACC                          | 0.803 V (803 mV from a rail) |
   | bias node VDACF                          | 1.068 V (732 mV from a rail) |
   | bias node NFINE                          | 0.572 V (572 mV from a rail) |
   | bias node CMA                            | 0.733 V (733 mV from a rail) |
   | least VDS - VDSAT, tail                  | 100 mV (MTAIL) |
   | least VDS - VDSAT, quad source           | 166 mV (MRFP) |
   | least VDS - VDSAT, quad                  | 74 mV (MQ2) |
   | least VDS - VDSAT, output                | 91 mV (MCPN) |
   | least VDS - VDSAT, loads                 | 114 mV (MLN) |
   | least VDS - VDSAT, trim DAC              | 92 mV (MDAC9) |
   | least VDS - VDSAT, any                   | 74 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV  | 52 mV (MCPN) / 71 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV | 1.243 / 1.179 V |
   | C_int (corner's MiM)                     | 28.7 fF |
   | C_eff                                    | 121.8 fF (121.2 fF without the DAC) |
   | g_o, quad and NMOS cascode               | 1.24 uS |
   | g_o, load and PMOS cascode               | 0.85 uS |
   | g_o, trim DAC through the PMOS cascode   | 0.05 uS |
   | g_o, reset switch (open)                 | 0.00 uS |
   | g_o, sum                                 | 2.14 uS |
   | g_o, each output (AC)                    | 2.12 uS (2.04 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023            | 114.8 / 115.0 / 114.8 ns |
   | DAC at a load drain                      | 1.661 uS, 10.77 fF |
   | DAC share of g_o / of C_eff              | 3.5% / 0.46% (budgets 10% / 3%) |
   | K, pulse / small signal / tables         | 22.30 / 27.34 / 26.87 mA/V2 |
   | V_ideal                                  | 159.2 mV |
   | leaky peak, margin over 100 mV           | 158.5 mV, 1.59 |
   | held fraction at 6.25 ns                 | 0.982 |
   | R_on, R_on C_eff                         | 678 ohm, 0.083 ns |
   | residue at 7.50 ns                       | 0.017 mV |
   | DAC unit (LSB), fine step, coarse step   | 18.7, 23.4, 1178 nA |
   | DAC fine range over a coarse step        | 1.27 |
   | DAC range                                | -19.1 to 19.1 uA |
   | code step (fine) / LSB step              | 0.94 / 0.75 mV |
   | trimmed residual (0.6 code step)         | 0.56 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)     | 2.55 uA (1.76, 1.83, 0.20) |
   | sigma dI, 30 seeds (mean)                | 2.07 uA (-0.66 uA) |
   | untrimmed end value at 3 sigma           | 138 mV |
   | DAC range in sigma                       | 9.3 |
   | range used at 4.5 sigma                  | 0.49 |
   | noise of one window                      | 2.01 mV rms |
   | CMFB, 5 uA step: shift, overshoot        | 14.1 mV, 0.22 |
   | supply                                   | 1.724 mA (bleed sources 1220 uA, loads 224 uA, bias branches 76 uA, CMFB 128 uA, trim DAC 25 uA, IBIAS 50 uA) |
   | budgets                                  | all close at this corner |

ff_cold
~~~~~~~

::

   | quantity                                 | value |
   | ---------------------------------------- | --- |
   | tau_m                                    | 0.468 ns |
   | tail current I_T                         | 1392 uA |
   | I_T at RF CM -50 / +50 mV                | 1376 / 1406 uA |
   | bleed current, each side                 | 567 uA |
   | quad current, each side                  | 129.4 uA |
   | quad current at RF CM -50 / +50 mV       | 121.5 / 136.3 uA |
   | quad current over seeds, mean / sigma    | 128.0 / 21.68 uA |
   | tail node                                | 0.302 V |
   | quad source node                         | 0.568 V |
   | output common mode                       | 1.164 V |
   | bias node IBIAS                          | 0.761 V (761 mV from a rail) |
   | bias node PBLEED                         | 0.419 V (419 mV from a rail) |
   | bias node G                              | 0.523 V (523 mV from a rail) |
   | bias node VCASP                          | 0.344 V (344 mV from a rail) |
   | bias node VCASN                          | 1.678 V (122 mV from a rail) |
   | bias node VBCM                           | 0.940 V (860 mV from a rail) |
   | bias node VDACC                          | 0.635 V (635 mV from a rail) |
   | bias node VDACF                          | 0.807 V (807 mV from a rail) |
   | bias node NFINE                          | 0.631 V (631 mV from a rail) |
   | bias node CMA                            | 0.582 V (582 mV from a rail) |
   | least VDS - VDSAT, tail                  | 205 mV (MTAIL) |
   | least VDS - VDSAT, quad source           | 166 mV (MRFP) |
   | least VDS - VDSAT, quad                  | 135 mV (MQ2) |
   | least VDS - VDSAT, output                | 248 mV (MCPN) |
   | least VDS - VDSAT, loads                 | 73 mV (MLN) |
   | least VDS - VDSAT, trim DAC              | 70 mV (MDAC9) |
   | least VDS - VDSAT, any                   | 70 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV  | 73 mV (MDAC9) / 65 mV (MLN) |
   | output common mode at RF CM -50 / +50 mV | 1.190 / 1.143 V |
   | C_int (corner's MiM)                     | 19.6 fF |
   | C_eff                                    | 98.8 fF (98.4 fF without the DAC) |
   | g_o, quad and NMOS cascode               | 0.93 uS |
   | g_o, load and PMOS cascode               | 0.78 uS |
   | g_o, trim DAC through the PMOS cascode   | 0.06 uS |
   | g_o, reset switch (open)                 | 0.00 uS |
   | g_o, sum                                 | 1.77 uS |
   | g_o, each output (AC)                    | 1.74 uS (1.66 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023            | 112.9 / 113.2 / 112.9 ns |
   | DAC at a load drain                      | 2.946 uS, 14.34 fF |
   | DAC share of g_o / of C_eff              | 4.9% / 0.43% (budgets 10% / 3%) |
   | K, pulse / small signal / tables         | 35.05 / 47.77 / 54.38 mA/V2 |
   | V_ideal                                  | 308.3 mV |
   | leaky peak, margin over 100 mV           | 307.1 mV, 3.07 |
   | held fraction at 6.25 ns                 | 0.982 |
   | R_on, R_on C_eff                         | 711 ohm, 0.070 ns |
   | residue at 7.50 ns                       | 0.026 mV |
   | DAC unit (LSB), fine step, coarse step   | 20.7, 36.5, 1286 nA |
   | DAC fine range over a coarse step        | 1.76 |
   | DAC range                                | -21.2 to 21.2 uA |
   | code step (fine) / LSB step              | 1.81 / 1.02 mV |
   | trimmed residual (0.6 code step)         | 1.08 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)     | 3.45 uA (2.47, 2.39, 0.28) |
   | sigma dI, 30 seeds (mean)                | 2.63 uA (-1.46 uA) |
   | untrimmed end value at 3 sigma           | 232 mV |
   | DAC range in sigma                       | 8.0 |
   | range used at 4.5 sigma                  | 0.56 |
   | noise of one window                      | 2.34 mV rms |
   | CMFB, 5 uA step: shift, overshoot        | 16.3 mV, 0.10 |
   | supply                                   | 1.701 mA (bleed sources 1183 uA, loads 238 uA, bias branches 78 uA, CMFB 125 uA, trim DAC 28 uA, IBIAS 50 uA) |
   | budgets                                  | all close at this corner |

ff_hot
~~~~~~

::

   | quantity                                 | value |
   | ---------------------------------------- | --- |
   | tau_m                                    | 0.468 ns |
   | tail current I_T                         | 1412 uA |
   | I_T at RF CM -50 / +50 mV                | 1395 / 1427 uA |
   | bleed current, each side                 | 584 uA |
   | quad current, each side                  | 121.9 uA |
   | quad current at RF CM -50 / +50 mV       | 113.2 / 129.1 uA |
   | quad current over seeds, mean / sigma    | 121.0 / 17.91 uA |
   | tail node                                | 0.306 V |
   | quad source node                         | 0.623 V |
   | output common mode                       | 1.209 V |
   | bias node IBIAS                          | 0.708 V (708 mV from a rail) |
   | bias node PBLEED                         | 0.569 V (569 mV from a rail) |
   | bias node G                              | 0.715 V (715 mV from a rail) |
   | bias node VCASP                          | 0.466 V (466 mV from a rail) |
   | bias node VCASN                          | 1.664 V (136 mV from a rail) |
   | bias node VBCM                           | 1.021 V (779 mV from a rail) |
   | bias node VDACC                          | 0.819 V (819 mV from a rail) |
   | bias node VDACF                          | 1.064 V (736 mV from a rail) |
   | bias node NFINE                          | 0.549 V (549 mV from a rail) |
   | bias node CMA                            | 0.768 V (768 mV from a rail) |
   | least VDS - VDSAT, tail                  | 157 mV (MTAIL) |
   | least VDS - VDSAT, quad source           | 148 mV (MRFP) |
   | least VDS - VDSAT, quad                  | 87 mV (MQ2) |
   | least VDS - VDSAT, output                | 97 mV (MCPN) |
   | least VDS - VDSAT, loads                 | 115 mV (MLN) |
   | least VDS - VDSAT, trim DAC              | 109 mV (MDAC9) |
   | least VDS - VDSAT, any                   | 87 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV  | 66 mV (MCPN) / 84 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV | 1.240 / 1.185 V |
   | C_int (corner's MiM)                     | 19.6 fF |
   | C_eff                                    | 100.7 fF (100.2 fF without the DAC) |
   | g_o, quad and NMOS cascode               | 1.30 uS |
   | g_o, load and PMOS cascode               | 0.89 uS |
   | g_o, trim DAC through the PMOS cascode   | 0.05 uS |
   | g_o, reset switch (open)                 | 0.00 uS |
   | g_o, sum                                 | 2.24 uS |
   | g_o, each output (AC)                    | 2.22 uS (2.13 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023            | 90.8 / 90.9 / 90.8 ns |
   | DAC at a load drain                      | 1.643 uS, 10.43 fF |
   | DAC share of g_o / of C_eff              | 3.7% / 0.53% (budgets 10% / 3%) |
   | K, pulse / small signal / tables         | 22.93 / 28.21 / 29.34 mA/V2 |
   | V_ideal                                  | 197.8 mV |
   | leaky peak, margin over 100 mV           | 196.8 mV, 1.97 |
   | held fraction at 6.25 ns                 | 0.978 |
   | R_on, R_on C_eff                         | 460 ohm, 0.046 ns |
   | residue at 7.50 ns                       | 0.018 mV |
   | DAC unit (LSB), fine step, coarse step   | 22.1, 38.2, 1372 nA |
   | DAC fine range over a coarse step        | 1.73 |
   | DAC range                                | -22.7 to 22.7 uA |
   | code step (fine) / LSB step              | 1.85 / 1.07 mV |
   | trimmed residual (0.6 code step)         | 1.11 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)     | 2.60 uA (1.80, 1.87, 0.22) |
   | sigma dI, 30 seeds (mean)                | 2.10 uA (-1.42 uA) |
   | untrimmed end value at 3 sigma           | 186 mV |
   | DAC range in sigma                       | 10.8 |
   | range used at 4.5 sigma                  | 0.42 |
   | noise of one window                      | 2.44 mV rms |
   | CMFB, 5 uA step: shift, overshoot        | 17.4 mV, 0.19 |
   | supply                                   | 1.728 mA (bleed sources 1220 uA, loads 221 uA, bias branches 78 uA, CMFB 130 uA, trim DAC 30 uA, IBIAS 50 uA) |
   | budgets                                  | all close at this corner |

Against the study core
----------------------

The plan's operating point was measured on a study core with an ideal tail, bleeds, CMFB and DAC and ideal cascode biases (the plan, section Operating point). The table below holds every quantity for which the run of ``make sizing`` at commit ea1b2a4 differs from the study by more than 15%, as ranges over the corners. The differences are worked from the run's json.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 10 34

   * - quantity
     - study core
     - sized (ea1b2a4)
     - difference
     - reason
   * - K for the pulse
     - 14.1 (tt), 17.7 (ss_cold), 10.5 (ss_hot), 19.6 (ff_cold), 12.0 (ff_hot) mA/V²
     - 26.90, 32.50, 22.30, 35.05, 22.93 mA/V²
     - +79 to +112%
     - The quad runs at gm/ID 15 and is twice as wide as the study's. The sizing's K comes from DC transfers without device capacitance (see `Known limits of the models`_), which the pulse bench will check.
   * - C_eff
     - 60 to 64 fF
     - 98.8 to 121.8 fF
     - +65 to +90%
     - The CMFB's compensation capacitors integrate the signal, and the wider cascodes add drain capacitance.
   * - C_int
     - 40 fF (30 fF in the probe after the design review, finding V1)
     - 19.6 to 28.7 fF
     - -28 to -51% against 40 fF
     - The loop cuts C_int for a peak margin near 1.5, because the compensation capacitors add to C_eff.
   * - g_o, each output
     - 2.2 to 4.4 uS
     - 1.57 to 2.22 uS
     - -29 to -50%
     - The DAC adds 0.07 to 0.09 uS, where the study's PMOS DAC added about 1.5 uS (the plan, section The correlator), and the cascodes are wider.
   * - tau_o
     - 28 to 57 ns
     - 90.8 to 152.2 ns (least of the three codes)
     - +167 to +224%
     - Larger C_eff and lower g_o.
   * - RF pair
     - 35/0.15 um
     - 22.6/0.15 um
     - -35%
     - gm/ID 8, so that the pair's VDS stays above the tail's.
   * - quad devices
     - 12/0.5 um
     - 25.2/0.5 um
     - +110%
     - gm/ID 15, for K and the peak at ss_hot.
   * - NMOS cascodes
     - 10/0.3 um
     - 33.18/0.3 um
     - +232%
     - Solved for a 0.22 V quad VDS under VCASN at 1.675 V (the design review, finding V1).
   * - loads
     - 60/0.5 um
     - 33.36/0.5 um
     - -44%
     - gm/ID 8 with a VSD target of 0.35 V.
   * - PMOS cascodes
     - 20/0.3 um
     - 71.44/0.3 um
     - +257%
     - gm/ID 12, in saturation with the RF common mode 50 mV low.
   * - reset switch PMOS
     - 8/0.15 um (the plan, section Reset)
     - 13.5/0.15 um
     - +69%
     - Widened by the loop until the residue at ss_cold was under 0.8 of its budget.
   * - sigma of the difference current
     - 3.5 to 4.2 uA (the plan, section Offset)
     - 2.07 to 2.63 uA over 30 seeds
     - -37 to -41%
     - Not split by the sizing. The quad devices have 2.1 times the study's gate area.
   * - untrimmed end value at 3 sigma
     - 378 to 506 mV (the plan, section Offset)
     - 138 to 232 mV
     - -54 to -64%
     - Smaller sigma and larger C_eff.
   * - DAC LSB and range
     - 25 nA, ±25.6 uA, 5.7 sigma at the worst corner (the plan, section Offset)
     - 17.0 to 22.1 nA, ±17.4 to ±22.7 uA, 6.7 to 10.8 sigma of the seeds
     - LSB and range -11 to -32%
     - The loop sets the range at 5 Pelgrom sigma at the worst corner, and the Pelgrom sigma exceeds the seeds' sigma.
   * - code step
     - 1.8 to 2.0 mV (the plan, section Offset)
     - 0.85 to 1.85 mV (fine step)
     - -8 to -53%
     - Larger C_eff and a smaller LSB.
   * - noise of one window
     - about 3 mV rms (the plan, section Offset)
     - 1.91 to 2.44 mV rms
     - -19 to -36%
     - Larger C_eff.
   * - supply
     - 1.4 mA of tail current, with the CMFB, the bias branches and the DAC's reference on top
     - 1.698 to 1.728 mA in all
     - +21 to +23% against the tail alone
     - The sized figure counts every branch and IBIAS.

I_T, the bleed and quad currents, the held fraction at the end of the window (0.978 to 0.987), the least VDS - VDSAT of the loads (73 mV at ff_cold, against 66 mV at ss 85 C on the study core) and the leaky peak (212.4 mV at tt and 158.5 mV at ss_hot, against 199 and 143 mV) lie within 15% of the study. The LO common mode moved from 1.50 to 1.40 V, as the plan foresaw.

Budgets
-------

Every budget closes at every corner in the run of ``make sizing`` at commit ea1b2a4. No table holds a ``DOES NOT CLOSE`` line, and each ends with ``all close at this corner``. The table gives each budget's worst figure in that run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 16

   * - budget
     - limit
     - worst figure
     - corner
   * - leaky peak, margin over 100 mV
     - at least 1.4
     - 1.59 (158.5 mV)
     - ss_hot
   * - tau_o at codes 0, 512 and 1023
     - at least 20 ns
     - 90.8 ns
     - ff_hot
   * - least VDS - VDSAT
     - at least 50 mV
     - 59 mV (MDAC9)
     - ss_cold
   * - least VDS - VDSAT at RF CM -50 / +50 mV
     - at least 50 mV
     - 52 mV (MCPN, RF CM -50 mV)
     - ss_hot
   * - bias node from a rail
     - at least 100 mV
     - 122 mV (VCASN)
     - ff_cold
   * - DAC range in sigma of the seeds
     - at least 5
     - 6.7
     - ss_cold
   * - code step (fine)
     - at most 2.5 mV
     - 1.85 mV
     - ff_hot
   * - residue at 7.50 ns
     - at most 2.5 mV
     - 0.627 mV
     - ss_cold
   * - supply
     - at most 3 mA
     - 1.728 mA
     - ff_hot

The DAC's device area (276 um² against the plan's 300 um²) was printed but not checked as a budget in this run.

The lines nearest their limits are the following.

- The least VDS - VDSAT with the RF common mode moved is 52 mV (MCPN at ss_hot, RF CM -50 mV) and 56 mV (MDAC9 at ss_cold, RF CM +50 mV), against 50 mV.
- The least VDS - VDSAT at the nominal RF common mode is 59 mV (MDAC9 at ss_cold).
- The DAC's device area is 276 of 300 um².
- VCASN lies 122 mV from VDD at ff_cold, against 100 mV.
- The code step at ff_hot and ff_cold (1.85 and 1.81 mV) uses about three quarters of its 2.5 mV.
