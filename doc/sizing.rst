Sizing of the correlator
========================

The correlator cell is sized by code. The sizing takes each device size from gm/ID tables of the kit's 1.8 V FETs at tt, writes the cell as a netlist, and simulates it in ngspice at the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, each with its own passive corner). It then moves C_int, the reset switch, the trim DAC's coarse current, the tail's finger count and the bleed mirror's ratio toward their budgets, and repeats until nothing moves. A final pass adds 30 mismatch seeds at each corner. The schematic takes its sizes from the result.

Every figure of the cell in this guide comes from one run, ``make sizing`` at commit c6ab30b, and each section names that run again where it quotes figures. That run sized the CMFB that holds the output common mode over mismatch (see `CMFB`_). The study core's figures, quoted for comparison, are the plan's. The schematic drawn from this run and its benches check the same figures on the drawn cell, and the bench figures quoted here come from ``signoff run`` at commit cd2c3ea, whose sizes are the same.

Running the sizing
------------------

You need ngspice on ``PATH`` and ``PDK_ROOT`` set to the kit, because the runs include the kit's corner sections and the mismatch estimate reads the kit's VT mismatch coefficients. Then run::

   make sizing

This runs ``python -m nepcorr.sizing --out build/sizing.json``. By default it starts one ngspice job for each CPU (``--jobs`` sets the count) and uses 30 seeds in the final pass (``--seeds``). Every run keeps its deck and its log under ``build/sizing/``, in one folder for each pass, corner and run.

The command prints one line for each pass of the loop, a line on the pulse, a line on the trim DAC, the device table, and one table for each corner. Last it prints the waveform of a common-mode step at the corner where the step undershoots most, and it ends with ``wrote build/sizing.json``. A budget that does not close is printed in its corner's table on a line of its own that begins ``DOES NOT CLOSE``. Otherwise the table ends with ``all close at this corner``. Keep the printed output beside the json when you cite a run (for example ``make sizing | tee build/sizing.txt``).

``build/sizing.json`` holds the following.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - key
     - contents
   * - ``generator``
     - the command that wrote the file
   * - ``pulse``
     - tau_m, the half-power band, the share of the energy within 1 to 3 GHz, the correlation integral and the pulse's peak at 144 mV p-p
   * - ``design``
     - every field of the cell's ``Design`` (sizes in um, finger counts, ratios and IBIAS)
   * - ``notes``
     - the bias targets behind some sizes (the IBIAS finger's VGS, the NMOS cascode's VGS, the VCASP target and the fast CMFB loop's sink at balance)
   * - ``devices``
     - every transistor with its part, model, W, L, fingers and terminals
   * - ``capacitors``
     - every MiM capacitor with its part, terminals, W and L
   * - ``dac``
     - the trim DAC's structure, its unit finger and its device area
   * - ``gate_area_um2``
     - the gate area of the whole cell
   * - ``corners``
     - every figure of every corner, unrounded, including every form of K and the samples of the common-mode step
   * - ``misses``
     - the budgets that do not close, for each corner
   * - ``history``
     - the options of each pass of the loop and the leaky peak that each pass gave at each corner

The gm/ID tables are made by a separate command::

   make tables

This runs ``python -m nepcorr.gmid sweep --out nepcorr/tables`` and writes one CSV file for each device and corner (ten files). The tables are committed and CI does not sweep them, so you run ``make tables`` only when the kit's models change. Their axes are given under `The gm/ID tables`_.

Sized values
------------

The sizes below are those of the run of ``make sizing`` at commit c6ab30b, read from the ``devices`` and ``capacitors`` entries of its json. Sizes do not change with the corner.

Devices
~~~~~~~

W is the total width of a device, split over its fingers. The CMFB's slow loop is MTRP to MPMB, and its fast loop is MFS1 to MNSB. The fine DAC's diode is 14 separate devices, MNFINE0 to MNFINE13. The trim DAC's bits are MDAC0 to MDAC9, each with its steering pair (MSTP, MSTN) and its inverter (MINVN, MINVP).

========  =============  ======  ======  =======
device    part           W (um)  L (um)  fingers
========  =============  ======  ======  =======
MNREF     tail mirror    10.08   0.5     2
MTAIL     tail mirror    307.44  0.5     61
MNBLEED   bias branches  41.29   0.5     8
MNCASP    bias branches  5.04    0.5     1
MNCASN    bias branches  5.04    0.5     1
MRFP      RF pair        22.6    0.15    5
MRFN      RF pair        22.6    0.15    5
MBREF     bleed sources  22.64   0.5     8
MBREFC    bleed sources  22.64   0.3     8
MBA       bleed sources  73.58   0.5     26
MBAC      bleed sources  73.58   0.3     26
MBB       bleed sources  73.58   0.5     26
MBBC      bleed sources  73.58   0.3     26
MQ1       LO quad        25.2    0.5     4
MQ2       LO quad        25.2    0.5     4
MQ3       LO quad        25.2    0.5     4
MQ4       LO quad        25.2    0.5     4
MCNP      NMOS cascodes  33.18   0.3     7
MCNN      NMOS cascodes  33.18   0.3     7
MLP       loads          33.36   0.5     5
MLN       loads          33.36   0.5     5
MCPP      PMOS cascodes  72      0.3     15
MCPN      PMOS cascodes  72      0.3     15
MBCASP    bias branches  1.5     0.5     1
MBCASN    bias branches  2.12    0.5     1
MTRP      CMFB           1       2       1
MTRN      CMFB           1       2       1
MTRC1     CMFB           1       2       1
MTRC2     CMFB           1       2       1
MCMA      CMFB           19.68   0.5     4
MCMB      CMFB           19.68   0.5     4
MPMA      CMFB           12      2       1
MPMB      CMFB           12      2       1
MFS1      CMFB           2       0.5     1
MFR1      CMFB           2       0.5     1
MFTP      CMFB           5.04    0.5     1
MFS2      CMFB           2       0.5     1
MFR2      CMFB           2       0.5     1
MFTN      CMFB           5.04    0.5     1
MPF1      CMFB           3.23    0.3     1
MPF2      CMFB           3.23    0.3     1
MNF       CMFB           0.93    0.3     1
MNSA      CMFB           2.45    0.3     1
MNSB      CMFB           2.45    0.3     1
MPBCM     bias branches  2.26    0.5     1
MCMR      bias branches  19.68   0.5     4
MTRR      bias branches  2       2       2
MSWN      reset switch   2       0.15    2
MSWP      reset switch   13.5    0.15    2
MSWNDP    reset switch   1       0.15    1
MSWPDP    reset switch   6.75    0.15    1
MSWNDN    reset switch   1       0.15    1
MSWPDN    reset switch   6.75    0.15    1
MNDACC    trim DAC       1.27    0.5     1
MDACFR    trim DAC       3       1       1
MNFINE0   trim DAC       0.42    2       1
MNFINE1   trim DAC       0.42    2       1
MNFINE2   trim DAC       0.42    2       1
MNFINE3   trim DAC       0.42    2       1
MNFINE4   trim DAC       0.42    2       1
MNFINE5   trim DAC       0.42    2       1
MNFINE6   trim DAC       0.42    2       1
MNFINE7   trim DAC       0.42    2       1
MNFINE8   trim DAC       0.42    2       1
MNFINE9   trim DAC       0.42    2       1
MNFINE10  trim DAC       0.42    2       1
MNFINE11  trim DAC       0.42    2       1
MNFINE12  trim DAC       0.42    2       1
MNFINE13  trim DAC       0.42    2       1
MNDACF    trim DAC       0.42    2       1
MDACCM    trim DAC       12      1       4
MDACFM    trim DAC       12      1       4
MDAC0     trim DAC       3       1       1
MSTP0     trim DAC       0.42    0.15    1
MSTN0     trim DAC       0.42    0.15    1
MINVN0    trim DAC       0.42    0.15    1
MINVP0    trim DAC       0.84    0.15    1
MDAC1     trim DAC       6       1       2
MSTP1     trim DAC       0.42    0.15    1
MSTN1     trim DAC       0.42    0.15    1
MINVN1    trim DAC       0.42    0.15    1
MINVP1    trim DAC       0.84    0.15    1
MDAC2     trim DAC       12      1       4
MSTP2     trim DAC       0.42    0.15    1
MSTN2     trim DAC       0.42    0.15    1
MINVN2    trim DAC       0.42    0.15    1
MINVP2    trim DAC       0.84    0.15    1
MDAC3     trim DAC       24      1       8
MSTP3     trim DAC       0.42    0.15    1
MSTN3     trim DAC       0.42    0.15    1
MINVN3    trim DAC       0.42    0.15    1
MINVP3    trim DAC       0.84    0.15    1
MDAC4     trim DAC       48      1       16
MSTP4     trim DAC       0.42    0.15    1
MSTN4     trim DAC       0.42    0.15    1
MINVN4    trim DAC       0.42    0.15    1
MINVP4    trim DAC       0.84    0.15    1
MDAC5     trim DAC       96      1       32
MSTP5     trim DAC       0.42    0.15    1
MSTN5     trim DAC       0.42    0.15    1
MINVN5    trim DAC       0.42    0.15    1
MINVP5    trim DAC       0.84    0.15    1
MDAC6     trim DAC       3       1       1
MSTP6     trim DAC       0.42    0.15    1
MSTN6     trim DAC       0.42    0.15    1
MINVN6    trim DAC       0.42    0.15    1
MINVP6    trim DAC       0.84    0.15    1
MDAC7     trim DAC       6       1       2
MSTP7     trim DAC       0.42    0.15    1
MSTN7     trim DAC       0.42    0.15    1
MINVN7    trim DAC       0.42    0.15    1
MINVP7    trim DAC       0.84    0.15    1
MDAC8     trim DAC       12      1       4
MSTP8     trim DAC       0.42    0.15    1
MSTN8     trim DAC       0.42    0.15    1
MINVN8    trim DAC       0.42    0.15    1
MINVP8    trim DAC       0.84    0.15    1
MDAC9     trim DAC       24      1       8
MSTP9     trim DAC       0.42    0.15    1
MSTN9     trim DAC       0.42    0.15    1
MINVN9    trim DAC       0.42    0.15    1
MINVP9    trim DAC       0.84    0.15    1
========  =============  ======  ======  =======

The gate area is 861 um², of which the trim DAC takes 277 um².

Capacitors
~~~~~~~~~~

Both capacitors are MiM capacitors of the mim_array primitive. They are the two anti-parallel halves of C_int.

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
     - 2.5 by 2.5
   * - CINT1
     - integrating capacitor
     - OUTN to OUTP
     - 2.5 by 2.5

In the run at commit c6ab30b, C_int (both halves together) was 28.1 fF at tt, 33.6 fF at ss_cold and ss_hot (high MiM corner) and 23.2 fF at ff_cold and ff_hot (low MiM corner). No other capacitor is placed on the outputs, because both loops of the CMFB act on nodes that carry the common mode only (see `CMFB`_).

Currents
~~~~~~~~

The measured currents below are those that ``make sizing`` printed at commit c6ab30b, as the range over the five corners with tt in parentheses. The design values are set by the sizes.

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
     - 629 to 654 uA (644 uA)
     - 26 fingers of the bleed mirror against its 8 reference fingers, fed by MNBLEED, 8 IBIAS fingers
   * - fast CMFB sink, each side
     - 58.4 to 62.6 uA (60.3 uA)
     - MNSA and MNSB at 2.64 times MNF, which carries the two pairs' sensed halves, so 66.0 uA at balance
   * - quad, each side
     - 115.0 to 125.5 uA (119.0 uA)
     - the tail's half and the fast sink, less the bleed
   * - loads, both together
     - 209 to 231 uA (218 uA)
     - the slow CMFB loop through G, so the loads carry the quad current less the DAC's share
   * - CMFB, from VDD
     - 108 to 114 uA (111 uA)
     - at balance about 20 uA in each side of the slow loop's PMOS mirror, and 75 uA in the fast loop (25 uA each in MPF1, MPF2 and the pairs' VCM halves)
   * - bias branches, from VDD
     - 71 to 73 uA (72 uA)
     - 25 uA each for VCASP and VCASN, and 0.8 of a bleed finger for the VBCM replica
   * - bleed sources, from VDD
     - 1451 to 1509 uA (1487 uA)
     - both bleeds and their 200 uA reference
   * - trim DAC, from VDD
     - 23 to 29 uA (26 uA)
     - the coarse master's feed from IBIAS (MNDACC)
   * - supply
     - 1.943 to 1.978 mA (1.964 mA)
     - the sum of the above and IBIAS, read at VDD, because the runs' IBIAS source hangs from VDD

The supply by branch counts the PMOS sources at VDD and the NMOS drains at VDD, which are those of the fast pairs' VCM halves (MFR1 and MFR2).

Bias nodes
~~~~~~~~~~

Every bias node of the cell is printed at every corner with its distance from the nearer rail. The figures are those of ``make sizing`` at commit c6ab30b, in volts.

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
     - the NMOS mirror (tail, bias slaves, MNDACC, MFTP, MFTN)
     - 0.749
     - 0.797
     - 0.745
     - 0.761
     - 0.708
   * - PBLEED
     - the bleed mirror and the VBCM replica's PMOS
     - 0.476
     - 0.377
     - 0.523
     - 0.422
     - 0.572
   * - G
     - the loads, driven by the CMFB's slow loop alone
     - 0.611
     - 0.495
     - 0.683
     - 0.526
     - 0.723
   * - VCASP
     - the PMOS cascodes
     - 0.375
     - 0.290
     - 0.405
     - 0.340
     - 0.462
   * - VCASN
     - the NMOS cascodes
     - 1.663
     - 1.667
     - 1.651
     - 1.678
     - 1.664
   * - VBCM
     - the slow loop's common-gate NMOS (MCMA, MCMB)
     - 0.864
     - 0.880
     - 0.928
     - 0.816
     - 0.840
   * - VDACC
     - the coarse DAC's unit fingers
     - 0.724
     - 0.618
     - 0.803
     - 0.635
     - 0.819
   * - VDACF
     - the fine DAC's unit fingers
     - 0.958
     - 0.808
     - 1.065
     - 0.825
     - 1.083
   * - NFINE
     - the 14:1 NMOS mirror of the fine reference
     - 0.589
     - 0.654
     - 0.575
     - 0.613
     - 0.529
   * - CMA
     - the slow loop's PMOS mirror (MPMB)
     - 0.453
     - 0.374
     - 0.506
     - 0.396
     - 0.527
   * - CF
     - the fast loop's PMOS mirror (MPF2)
     - 0.649
     - 0.532
     - 0.707
     - 0.581
     - 0.760
   * - NF
     - the fast loop's sinks (MNSA, MNSB)
     - 0.901
     - 0.940
     - 0.923
     - 0.887
     - 0.865

VCASN is the node nearest a rail at every corner, 122 mV below VDD at ff_cold and 133 to 149 mV at the others. Every other node lies at least 290 mV inside the rails (VCASP at ss_cold).

Design choices
--------------

Pulse
~~~~~

tau_m is chosen to maximise the pulse's energy within 1 to 3 GHz while its half-power band stays inside that range. In the run at commit c6ab30b this gave tau_m = 0.468 ns, a half-power band of 1.053 to 2.460 GHz and 89.7% of the energy within 1 to 3 GHz. At 144 mV p-p the correlation integral of two synchronized pulses is 1.738e-12 V²s.

Multiplier gain
~~~~~~~~~~~~~~~

K is taken from a transient of the whole cell at each corner (design review, P1). RF and LO carry the pulse bench's synchronized pulses at 144 mV p-p, centred at 3.75 ns, with the trim code at 512 and RST released. A voltage source of 0 V joins OUTP to OUTN and reads the difference current, and the CMFB holds the common mode as it does in the benches. Holding each output with its own source would leave the slow CMFB loop without its sensed common mode, and G would run to a rail. The transient is run once with RF and once with RF inverted, and half the difference of the two runs' currents is the differential output current, from which the DC offset current drops out. The current that the cell drives into OUTP less that into OUTN is twice the source's current, and ``tests/test_cellsim.py`` checks that factor with 1 uA driven from OUTN round to OUTP. K (transient) is the charge of that current over the window (1.25 to 6.25 ns) divided by the integral of v_RF·v_LO. The leaky peak is the response of C_eff and tau_o to the same current waveform, and V_ideal is K times the integral over 2·C_eff.

The corner tables print four more forms of K for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 58

   * - form of K
     - how it is taken
   * - DC transfers, pulse
     - The pulse is driven through DC transfers of the RF pair and one quad pair at the cell's own node voltages. This was the sizing's K in the earlier design.
   * - DC of the cell
     - The cell's own DC gain, from four operating points with RF and LO at ±5 mV in the four pairings and the outputs joined as in the transient.
   * - DC transfers, small signal
     - The same four pairings at ±5 mV, worked through the DC transfers.
   * - tables
     - gm_RF·dgm_LO/dI_pair from the gm/ID tables at the cell's bias.

The table gives them for the run at commit c6ab30b, in mA/V².

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - K, pulse transient
     - 17.06
     - 21.58
     - 13.35
     - 22.88
     - 13.47
   * - K, DC transfers, pulse
     - 24.45
     - 29.27
     - 20.25
     - 31.91
     - 20.91
   * - K, DC of the cell
     - 26.88
     - 35.96
     - 22.15
     - 33.23
     - 19.62
   * - K, DC transfers, small signal
     - 46.34
     - 57.39
     - 38.51
     - 61.77
     - 38.59
   * - K, tables
     - 36.21
     - 47.03
     - 28.32
     - 54.86
     - 29.85

The DC transfers overstate the cell's gain. At small signal they give 1.60 (ss_cold) to 1.97 (ff_hot) times the cell's own DC K, and 1.72 times at tt (46.34 against 26.88 mA/V²). The pulse's K from the transient is 0.64 to 0.74 times the K that the DC transfers give for the same pulse. For this reason the peak is not sized from the DC transfers.

Tail and bleeds
~~~~~~~~~~~~~~~

IBIAS (50 uA) enters 2 reference fingers, so each IBIAS finger of 5.04/0.5 um carries 25 uA. The tail is 61 such fingers. The finger count is set by the sizing loop so that I_T is 1.4 mA at tt with the tail at its own VDS, which is lower than the reference's. When the loop was first run (commit 3e7945f), it started from 56 fingers, the nominal count for 1.4 mA, and moved to 61.

The bleeds are 26 fingers a side of a PMOS cascode mirror whose cascode gates are tied to VSS. Besides the tail's half less the quad current, they supply the sinks of the CMFB's fast loop, so the finger count is 23 plus the sink's balance current in 25 uA fingers (66.0 uA, rounded to 3). The mirror's master is 8 fingers (MBREF, with its cascode MBREFC), fed by an NMOS slave of the IBIAS mirror of 8 fingers (MNBLEED), so the reference branch carries 200 uA. That slave is scaled by 1.024 so that the bleed at tt is half the tail less 125 uA plus the sink's 66.0 uA. The quad current is the difference of large currents (the tail's half and the sink against the bleed), so small errors in any of the mirrors move it by a large share. The reference of 8 fingers halves the spread that the earlier reference of 2 fingers left, at 150 uA of supply. The loop sets the tail count and the slave's scale together.

In the run at commit c6ab30b the bleed at tt was 644 uA, on its target, but the sinks carried 60.3 uA rather than 66.0 uA, so the quad current was 119.0 uA a side. Over the 30 seeds the quad current of both sides together had a sigma of 11.5 to 14.8 uA on a mean of 118.1 to 129.6 uA, 9.8 to 11.5% of it. The plan asks for 5%, and that budget does not close (see `Open points`_).

RF pair
~~~~~~~

The RF pair (22.6/0.15 um, 5 fingers) is sized at a gm/ID of 8. This is low enough that its VGS leaves the pair's VDS above the tail's. In the run at commit c6ab30b the quad source node was at 0.588 V and the tail node at 0.269 V at tt, which leaves the pair about 0.32 V of VDS. The RF pair and the tail share the room between the quad source node and VSS, so they trade headroom when the RF common mode moves. The sizing therefore prints the least VDS - VDSAT and the quad current with the RF common mode 50 mV low and high. In this run the quad current moved by 14.4 to 22.4 uA a side over that range, with the tail, because the slow CMFB loop holds the output common mode by moving the loads, and the fast loop's sinks stay at their balance. The output common mode moved by under 1 mV.

Quad
~~~~

The quad devices (25.2/0.5 um, 4 fingers) are sized at a gm/ID of 15 with a VDS target of 0.22 V. A higher gm/ID raised the pulse gain K. With the quad at gm/ID 13, the leaky peak at ss_hot fell under the margin of 1.4 during the sizing's development, on the earlier design. Raising the quad's gm/ID is the plan's own lever for the peak at ss 85 C (the plan, section Risks).

LO common mode and VCASN
~~~~~~~~~~~~~~~~~~~~~~~~

The LO common mode is 1.40 V, where the plan's study core used 1.50 V. VCASN is made by a PMOS in triode with its gate at VSS (MBCASN, 2.12/0.5 um), fed 25 uA by an IBIAS slave, and aimed at 1.675 V at tt. The NMOS cascodes' width (33.18/0.3 um, 7 fingers) is solved so that the quad keeps its VDS target of 0.22 V under that gate voltage. The json's notes give the resulting cascode VGS as 0.885 V over a quad drain of 0.790 V.

This answers the design review, finding V1, where the study core's cascode gate sat above the supply. In the run at commit c6ab30b VCASN was 1.651 to 1.678 V (1.663 V at tt), and every bias node lay at least 0.1 V inside the rails at every corner. The least distance for each corner was 137 mV (tt), 133 mV (ss_cold), 149 mV (ss_hot), 122 mV (ff_cold) and 136 mV (ff_hot), each at VCASN.

Loads and PMOS cascodes
~~~~~~~~~~~~~~~~~~~~~~~

The loads (33.36/0.5 um, 5 fingers) are sized at a gm/ID of 8 with a VSD target of 0.355 V. They carry the quad current less half of the trim DAC's current, which enters the loads' drains. The PMOS cascodes (72/0.3 um, 14 fingers) are sized at a gm/ID of 12. The VSD target was 0.335 V while the fast CMFB loop let the output common mode follow the RF common mode. Now that the slow loop holds the common mode and the loads carry the quad current at every corner, the target of 0.355 V moves 20 mV of headroom from the PMOS cascodes, which keep at least 87 mV, to the loads and the trim DAC. With the RF common mode 50 mV low at ss_hot, the run at commit c6ab30b gave a least VDS - VDSAT of 62 mV over all devices, in MTAIL. VCASP comes from a diode-connected PMOS (MBCASP, 1.5/0.5 um) fed 25 uA and sized so that its VSG equals the cascode's VSG plus the load's VSD target. The json's notes give the VCASP target as 0.352 V.

CMFB
~~~~

The CMFB holds the outputs' common mode at VCM with two loops, and neither has a capacitor on the outputs. The slow loop has the DC gain, so the common mode returns to VCM whatever difference of currents mismatch leaves between the loads and the quad. The fast loop answers within the window. Both act on nodes that carry the common mode only, and C_eff was 63.6 to 77.6 fF in the run at commit c6ab30b.

The slow loop is the triode CMFB into G. Two triode NMOS sense the outputs (MTRP and MTRN, gates at OUTP and OUTN) and two carry the reference (MTRC1 and MTRC2, gates at VCM). Each is one finger of 1/2 um, whose VT sigma is a few mV. Each pair sits under a common-gate NMOS at VBCM of four fingers (MCMA over the sensed pair, MCMB over the reference pair). VBCM comes from a replica of the sensed branch (MPBCM, MCMR and MTRR, whose two triode fingers sit at VCM), fed 0.8 of a bleed finger, so each pair carries about 20 uA at balance and the triode fingers see 0.1 to 0.2 V. A 1:1 PMOS mirror (MPMA as the diode at CMA, MPMB) returns the sensed pair's current to G, where MCMB draws the reference pair's. Nothing else holds G, so its high impedance gives the loop its DC gain, and the loads' gates compensate it there to VDD. When the outputs' common mode rises, the sensed current rises, G rises, and the loads deliver less. The mirror is at L = 2 um and gm/ID 5.5 (12/2 um), because its mismatch moves the common mode most.

The earlier slow loop had a diode at G that copied the loads' VSG (MPMG), and a 4:1 mirror into it, so it barely moved G. The fast loop then carried the whole correction with too little gain, and over mismatch the common mode spread with a sigma of about 100 mV (design review, H1).

The fast loop senses each output against VCM with a pair of its own. MFS1 (gate at OUTP) faces MFR1 (gate at VCM) on the source FSP with the tail MFTP, and MFS2 (gate at OUTN) faces MFR2 on FSN with MFTN. Each tail is one IBIAS finger (25 uA), each device 2/0.5 um. The sensed halves, 25 uA together at balance, feed a PMOS mirror (MPF1 as the diode at CF, and MPF2) and then an NMOS mirror (MNF as the diode at NF), whose slaves MNSA and MNSB sink from the quad sources XA and XB. Because each pair sees one output, a differential swing moves the two sensed halves apart and leaves their sum. When the outputs' common mode rises, the sinks draw more, the quad current rises, and the outputs are pulled back down.

The sinks are placed at the quad sources because, with the LO at rest, a quad pair splits its source current evenly between the outputs. They therefore move the common mode only, and their noise and mismatch reach the outputs as common mode. During the LO pulse they are steered as the RF pair's current is. The bleeds carry the sinks' current too (see `Tail and bleeds`_). The pairs sit at L = 0.5 um and the mirrors at L = 0.3 um (3.23, 0.93 and 2.45 um), long enough that the sinks' mismatch is a small share of the quad current and short enough that the loop does not ring. The sink ratio is 2.64, so each sink carries 66.0 uA at balance. CF and NF are bias nodes of the fast loop and are reported with the others.

The final pass runs 30 mismatch seeds at each corner with the outputs joined and RST released, and reads the output common mode of each. Its mean lay +5.1 to +7.9 mV from VCM and its sigma 6.7 to 10.3 mV, so abs(mean +- 3 sigma) was 25.3 to 38.7 mV, the most at ff_cold. The plan asks for 30 mV (see `Open points`_).

The CMFB part holds 19 transistors, and the 3 of the VBCM replica are counted among the bias branches.

Common-mode step
~~~~~~~~~~~~~~~~

The common-mode loop is checked with a current step. With RST asserted, so that the outputs' difference is held, and 10 fF on each output, 5 uA is stepped into each output at 3 ns. The fast loop limits the common mode's peak, and the slow loop then takes it back to its start. The sizing prints the peak above the start, the undershoot below the start as a fraction of the peak, and what is left over 25 to 28 ns as a fraction of the peak. The undershoot must stay under 0.30 and what is left under 0.10 at every corner. The table gives the three figures at every corner in the run at commit c6ab30b.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - peak (mV)
     - 21.5
     - 19.8
     - 23.0
     - 19.1
     - 22.5
   * - undershoot
     - 0.19
     - 0.17
     - 0.23
     - 0.14
     - 0.19
   * - left at 25 to 28 ns
     - 0.005
     - 0.003
     - 0.011
     - 0.006
     - 0.010

The sizing prints the waveform at the corner of the largest undershoot, which was ss_hot (0.23) in this run.

.. list-table::
   :header-rows: 1
   :widths: 16 30

   * - time (ns)
     - common mode above its start (mV)
   * - 3.25
     - 12.2
   * - 3.50
     - 21.2
   * - 3.75
     - 22.8
   * - 4.00
     - 19.3
   * - 4.50
     - 14.3
   * - 5.00
     - 15.7
   * - 6.00
     - 11.8
   * - 8.00
     - 3.1
   * - 12.00
     - -5.3
   * - 20.00
     - 1.9
   * - 27.00
     - -0.4

``tests/test_cellsim.py`` checks the two loops apart at tt. With G held at its DC point, the fast loop alone settles at the step's 10 uA over twice the sink ratio times gm of one sensing device, within 15%. With the slow loop free, the step ends where a DC point with the same currents lies, within a tenth of its peak.

C_int
~~~~~

C_int is adjusted by the loop. When the worst corner's leaky peak gives a margin outside 1.4 to 1.7 over 100 mV, the loop rescales the side of C_int's MiM unit so that the margin lands near 1.5. The side never goes below 2 um, the smallest MiM unit that the mim_array primitive draws. C_int is split into two anti-parallel halves across OUTP and OUTN. Its unit is 2.5 by 2.5 um, and in the run at commit c6ab30b it is 28.1 of 70.0 fF of C_eff at tt. The rest is the devices at the outputs and the 10 fF that the runs place on each output in place of the track-and-hold. The slow loop's triode fingers (1 by 2 um) and the fast loop's pairs (2/0.5 um) put more gate on the outputs than before, so C_int fell from 2.79 um to 2.5 um of side for the same margin.

Reset switch
~~~~~~~~~~~~

The reset switch is a transmission gate of an NMOS of 2/0.15 um and a PMOS of 13.5/0.15 um, each in 2 fingers, with half-size dummies on each output. The loop widens the PMOS by 1.3 times whenever the residue at the worst corner is over 0.8 of its 2.5 mV budget, and it never narrows it. The 13.5 um date from the loop's first run at commit 3e7945f (8.0, then 10.4, then 13.5 um), on the earlier design with its larger C_eff. R_on is taken from the netlist of the reset_switch primitive at these sizes, through the R_on run of nepcorr.analysis.switch: a DC sweep of the closed switch and its dummies with both ends at VCM and the n-well at 1.8 V, at the corner's process and temperature.

The residue at 7.50 ns is taken from a run of the cell's own clear. The window's end value is leaked until the next clear, and the cell starts from that difference across its outputs, RST rising over 50 ps as in the benches. G starts at its value at the cell's DC point, because with both outputs set the slow CMFB loop is open until the run begins. The run is made once from each sign of the difference, and half their difference is the part of the clear that the held value drives. Its value 0.975 ns after the middle of RST's edge, plus one fine step of trim current through R_on, is the residue. In the run at commit c6ab30b it was worst at ss_cold, 0.075 mV, of which the clear left 0.047 mV of 243 mV. The other corners left 0.022 to 0.035 mV.

A second clear from 20 mV gives the clear's time constant, which the report prints beside R_on·C_eff. It was 0.092 ns at ss_cold against R_on·C_eff of 0.102 ns (R_on 1366 ohm), and 0.90 to 0.95 times R_on·C_eff at every corner. From the held value the clear is slower at first, for a cause not yet separated: at ss_cold R_on·C_eff alone would leave 0.018 mV of the 243 mV, and the cell leaves 0.047 mV (design review, finding K4). The pulse bench's residue on the schematic, in ``signoff run`` at commit cd2c3ea, was 0.4 (ff_cold) to 1.43 (ss_hot) times the sizing's figure. At ff_cold and tt the sizing's added fine step of trim current through R_on is more than the bench's trimmed current leaves.

Trim DAC
~~~~~~~~

The trim DAC has 10 bits, split into a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from one unit finger of 3/1 um.

- The coarse DAC holds 15 unit fingers (1, 2, 4 and 8 for TRIM6 to TRIM9) at VDACC. Its master is 4 unit fingers, fed from IBIAS by MNDACC.
- The fine DAC holds 63 unit fingers (1 to 32 for TRIM0 to TRIM5) at VDACF. Its master is 4 unit fingers, fed by one unit finger at VDACC through an NMOS mirror of 14:1, whose diode is 14 separate devices (MNFINE0 to MNFINE13) of the slave's own size, 0.42/2 um (MNDACF).
- Each bit has one PMOS steering pair of 0.42/0.15 um into the loads' drains (YP and YN) and one inverter for its complement.

A fine finger therefore nominally carries 1/56 of a coarse one, and the 63 fine fingers cover a coarse step with room. In the run at commit c6ab30b the fine range was 1.19 (ff_cold) to 1.31 (ss_hot) times a coarse step. The diode is repeated as separate devices because the kit's ss and ff corners follow a device's total width. In the earlier 12:1 design, a diode of 5.04 um total width (tried as 12 fingers of 0.42 um) divided by 13.9 at ss_cold and by 9.3 at ff_cold, while twelve separate devices of 0.42 um divided by 12 at every corner to within the VDS difference of the two sides. The DAC's device area is 277 um², under the plan's 300 um² (the plan, section Offset).

The loop sets the coarse current so that the DAC's range is 5 Pelgrom sigma of the difference current at the worst corner, unless the fine code step would then pass 0.92 of its 2.5 mV budget. In this run the range set the current. The narrowest range was ±17.4 uA at ss_cold, against a largest Pelgrom sigma of 3.39 uA at ff_cold, and the fine code step was 1.31 mV (ss_cold) to 2.05 mV (ff_hot). The coarse current rose by 8% from the earlier design's, because the slow CMFB loop now holds the quad and load currents at their nominal values at ss_cold, where the fast loop had let them fall, and the Pelgrom sigma follows the loads' gm.

Two figures describe one code, and they differ. The LSB used for ``trim_ua`` is the mean slope over the whole range, (difference current at code 1023 less that at code 0) / (2·1023), and was 17.0 to 21.6 nA. The code step of the budget is the fine step, one fine finger, which is larger (20.1 to 28.2 nA) because the fine range passes a coarse step. For the same reason the difference current steps back at each coarse carry. The least code-to-code step in the json (``dac_min_code_step_na``) is negative at every corner, -303 nA at ss_cold to -508 nA at ff_hot.

The coarse unit target in the ``sizing pass`` line (1687 nA) is the current for which the coarse master was sized from the tt tables. The DAC run measured a coarse step of 1074 to 1373 nA (1234 nA at tt). Because the loop rescales that target from the measured range and code step, the gap between the two does not affect the result.

The sizing loop
~~~~~~~~~~~~~~~

Each pass sizes the cell from the tt tables with the current options, runs every corner without mismatch, and moves the options once.

- The tail's finger count is set for I_T of 1.4 mA at tt. The bleed slave's scale is set for a bleed of half the tail less 125 uA, plus the fast loop's sink at balance (``fast_sink_ratio`` times 25 uA), so that the quad keeps 125 uA a side when the sinks are at balance.
- C_int is rescaled when the worst leaky peak gives a margin outside 1.4 to 1.7.
- The reset switch's PMOS widens by 1.3 times when the worst residue is over 0.8 of its budget.
- The coarse current is rescaled for a range of 5 Pelgrom sigma at the worst corner, limited by 0.92 of the code step budget, when that moves it by more than 5%.

``fast_sink_ratio`` stays at its start, because the slow loop, not the fast loop's gain, sets where the common mode settles. The loop stops when no option moves, or after 7 passes. A final pass then runs the same design with 30 mismatch seeds at each corner.

The loop starts from the options with which the last converged run ended, so a run that changes nothing confirms them in one pass. ``make sizing`` at commit c6ab30b did so and printed these lines.

::

   sizing pass 1: C_int side 2.5 um, switch PMOS 13.5 um, coarse unit target 1687 nA
   final pass with 30 mismatch seeds at each corner

Its json's ``history`` holds the options of that pass and the leaky peak that it gave at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - option or figure
     - pass 1
   * - C_int side (um)
     - 2.5
   * - switch PMOS (um)
     - 13.5
   * - coarse unit target (nA)
     - 1687
   * - tail fingers
     - 61
   * - bleed slave scale
     - 1.024
   * - ``fast_sink_ratio``
     - 2.639
   * - leaky peak at tt (mV)
     - 210.5
   * - leaky peak at ss_cold (mV)
     - 248.7
   * - leaky peak at ss_hot (mV)
     - 148.5
   * - leaky peak at ff_cold (mV)
     - 310.2
   * - leaky peak at ff_hot (mV)
     - 175.9

Nothing moved after that pass. I_T at tt was 1406 uA, which keeps 61 fingers, and the bleed met its target. The worst margin was 1.48 at ss_hot, inside 1.4 to 1.7. The worst residue was 0.075 mV. Five Pelgrom sigma at ff_cold (17.0 uA) lay within 5% of the narrowest range (17.4 uA at ss_cold). The final pass gave the same leaky peaks, because the seeds do not enter them. The options that it started from are those with which the first run on this CMFB ended, in its second pass. The earlier design had ended at a C_int side of 2.79 um and a coarse unit target of 1559 nA.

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

- The noise of one window counts the drain thermal noise of each output's load and its two quad devices, 4kT·γ·gm with γ = 1, integrated over the window with the leak. The cascodes, the CMFB and the DAC are not counted. The fast CMFB loop's sinks enter at the quad sources, so their noise reaches the outputs as common mode. Flicker noise is not counted either. A ``.noise`` run of the whole cell (``make trim-noise`` at commit d4caa18) puts one window at 4.4 to 5.5 mV rms, 1.4 to 1.6 times the sizing's figure (see Trimming the correlator's offset).
- The Pelgrom estimate of the difference current counts the quad devices, the loads and the trim DAC only, with the kit's VT mismatch term. The 30 seeds simulate every device with the kit's own mismatch models, and they give the sigma behind the DAC-range budget and the untrimmed end value.
- The kit's 1.8 V FET models have their mulu0 and deltox lines commented out, so neither the corners nor the mismatch seeds carry a mobility or oxide-thickness offset of that kind.
- K is taken from a transient with the outputs joined, so their difference does not move in that run, and the leaky peak rests on C_eff and tau_o from the AC runs.
- Each output carries 10 fF in place of the track-and-hold, as in the benches.

Open points
-----------

Two of the plan's rules for the CMFB (the plan, section Common-mode feedback) are not met, and the sizing prints both as ``DOES NOT CLOSE`` lines.

- The output common mode over the 30 seeds lies 25.3 to 38.7 mV from VCM at abs(mean +- 3 sigma), against 30 mV, and misses at ff_cold (38.7 mV) and ff_hot (32.5 mV). Its mean is +5 to +8 mV at every corner, which the sensed pair's cascode adds because its drain (CMA) sits about 0.16 V under G, where the reference pair's cascode drains. In a run outside the project that shifted each device's VT by 5 mV at tt and scaled the shift by the kit's sigma, the PMOS mirror (MPMA, MPMB) gave 7.1 mV of the 8.6 mV sigma, the cascodes 3.7 mV and the triode fingers 3.0 mV. A mirror of four times the area would meet the rule, at about 140 um² of gate.
- The quad current's sigma over the seeds is 9.8 to 11.5% of its mean (11.5 to 14.8 uA), against 5%. The same run put the largest parts in the bleeds' reference (MNBLEED 6.1 uA, MBREF 5.7 uA), the fast loop's mirrors (MNF 4.6 uA, MPF1 and MPF2 3.2 uA each) and the tail (2.4 uA). The slow loop makes the loads follow the quad current, so the spread moves the peak and the loads' headroom rather than the common mode. Over the 30 seeds of ``signoff run`` at commit cd2c3ea the least peak was 134.8 mV at ss_hot, and the least inverted peak -135.2 mV.

The plan also asks that the common mode move less than 20 mV during the window. It does not. With the pulse bench's centred pulses at 144 mV p-p and no mismatch, the common mode fell by 60 (ff_hot) to 114 mV (ss_cold) and rose by 29 to 65 mV within the window, and nearly all of it comes with the RF pulse alone (78 mV down and 53 mV up at tt, against 12 and 8 mV with the LO pulse alone). The RF pulse takes one side's RF current under its bleed, and the quad current of both sides together changes with it, which the fast loop answers only in part. These runs were made outside the project, on the schematic of commit cd2c3ea.

The mean difference current over the 30 seeds was -0.79 to -0.62 uA, negative at every corner. The trim absorbs it, but the sizing does not say where it comes from.

The DAC's code-to-current map steps back at each coarse carry, by design. A code sweep of the drawn DAC will therefore not be monotonic across a coarse carry, and the trim search must allow for two codes that give nearly the same current.

The pulse bench checks the leaky peak on the schematic drawn from this run. In ``signoff run`` at commit cd2c3ea its ``peak_mv`` was 1.3% under the leaky peak at tt (207.8 mV against 210.5 mV) and 1.4% under it at ss_hot (146.5 mV against 148.5 mV), and ``tests/test_pulse_figures.py`` holds the two within 10% at tt and ss_hot.

Corner tables
-------------

These are the five tables exactly as ``make sizing`` printed them at commit c6ab30b, with the pulse line and the trim DAC line that came before them. The common-mode step's waveform, which the command printed after them, is given under `Common-mode step`_.

::

   pulse: tau_m 0.468 ns, half-power band 1.053 to 2.460 GHz, 89.7% of the energy within 1 to 3 GHz, integral 1.738e-12 V2s at 144 mV p-p
   trim DAC: coarse 4 bits of unit fingers at VDACC, fine 6 bits of unit fingers at VDACF, one PMOS steering pair and an inverter for each bit, unit finger 3/1 um, device area 277 um2

tt
~~

::

   | quantity                                                  | value |
   | --------------------------------------------------------- | --- |
   | tau_m                                                     | 0.468 ns |
   | tail current I_T                                          | 1406 uA |
   | I_T at RF CM -50 / +50 mV                                 | 1385 / 1422 uA |
   | bleed current, each side                                  | 644 uA |
   | fast CMFB sink, each side                                 | 60.3 uA |
   | quad current, each side                                   | 119.0 uA |
   | quad current at RF CM -50 / +50 mV                        | 108.9 / 127.0 uA |
   | quad current of one side over seeds, mean / sigma         | 120.2 / 15.11 uA |
   | quad current, mean of both sides over seeds, mean / sigma | 122.5 / 12.81 uA (10.5%) |
   | output common mode less VCM over seeds, mean / sigma      | +6.1 / 7.96 mV (worst of mean +- 3 sigma 30.0 mV) |
   | tail node                                                 | 0.269 V |
   | quad source node                                          | 0.588 V |
   | output common mode                                        | 1.205 V |
   | bias node IBIAS                                           | 0.749 V (749 mV from a rail) |
   | bias node PBLEED                                          | 0.476 V (476 mV from a rail) |
   | bias node G                                               | 0.611 V (611 mV from a rail) |
   | bias node VCASP                                           | 0.375 V (375 mV from a rail) |
   | bias node VCASN                                           | 1.663 V (137 mV from a rail) |
   | bias node VBCM                                            | 0.864 V (864 mV from a rail) |
   | bias node VDACC                                           | 0.724 V (724 mV from a rail) |
   | bias node VDACF                                           | 0.958 V (842 mV from a rail) |
   | bias node NFINE                                           | 0.589 V (589 mV from a rail) |
   | bias node CMA                                             | 0.453 V (453 mV from a rail) |
   | bias node CF                                              | 0.649 V (649 mV from a rail) |
   | bias node NF                                              | 0.901 V (899 mV from a rail) |
   | least VDS - VDSAT, tail                                   | 142 mV (MTAIL) |
   | least VDS - VDSAT, quad source                            | 171 mV (MRFP) |
   | least VDS - VDSAT, quad                                   | 104 mV (MQ2) |
   | least VDS - VDSAT, output                                 | 140 mV (MCPN) |
   | least VDS - VDSAT, loads                                  | 107 mV (MLN) |
   | least VDS - VDSAT, trim DAC                               | 90 mV (MDAC9) |
   | least VDS - VDSAT, any                                    | 90 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV                   | 95 mV (MDAC9) / 87 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV                  | 1.206 / 1.205 V |
   | C_int (corner's MiM)                                      | 28.1 fF |
   | C_eff                                                     | 70.0 fF (69.5 fF without the DAC) |
   | g_o, quad and NMOS cascode                                | 0.97 uS |
   | g_o, load and PMOS cascode                                | 0.71 uS |
   | g_o, trim DAC through the PMOS cascode                    | 0.05 uS |
   | g_o, reset switch (open)                                  | 0.00 uS |
   | g_o, sum                                                  | 1.73 uS |
   | g_o, each output (AC)                                     | 1.71 uS |
   | tau_o at codes 0 / 512 / 1023                             | 81.5 / 81.7 / 81.5 ns |
   | DAC at a load drain                                       | 1.871 uS, 11.49 fF |
   | DAC share of g_o / of C_eff                               | 2.8% / 0.68% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers                         | 17.06 / 24.45 mA/V2 |
   | K, DC of the cell / DC transfers / tables                 | 26.88 / 46.34 / 36.21 mA/V2 |
   | V_ideal                                                   | 211.9 mV |
   | leaky peak, margin over 100 mV                            | 210.5 mV, 2.11 |
   | held fraction at 6.25 ns                                  | 0.977 |
   | R_on, R_on C_eff                                          | 659 ohm, 0.046 ns |
   | clear time constant from 20 mV (cell run)                 | 0.043 ns |
   | held value at the clear, left after 0.975 ns              | 205.0 mV, 0.0146 mV |
   | residue at 7.50 ns                                        | 0.031 mV |
   | DAC unit (LSB), fine step, coarse step                    | 19.5, 24.6, 1234 nA |
   | DAC fine range over a coarse step                         | 1.26 |
   | DAC range                                                 | -19.9 to 19.9 uA |
   | code step (fine) / LSB step                               | 1.71 / 1.35 mV |
   | trimmed residual (0.6 code step)                          | 1.02 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)                      | 2.82 uA (1.97, 2.00, 0.23) |
   | sigma dI, 30 seeds (mean)                                 | 2.35 uA (-0.72 uA) |
   | untrimmed end value at 3 sigma                            | 269 mV |
   | DAC range in sigma                                        | 8.5 |
   | range used at 4.5 sigma                                   | 0.53 |
   | noise of one window                                       | 3.34 mV rms |
   | CMFB, 5 uA step: peak, undershoot, left                   | 21.5 mV, 0.19, 0.005 |
   | supply                                                    | 1.964 mA (bleed sources 1487 uA, loads 218 uA, bias branches 72 uA, CMFB 111 uA, trim DAC 26 uA, IBIAS 50 uA) |
   | DOES NOT CLOSE                                            | the quad current's sigma is 10.5% of its mean, over 5% |

ss_cold
~~~~~~~

::

   | quantity                                                  | value |
   | --------------------------------------------------------- | --- |
   | tau_m                                                     | 0.468 ns |
   | tail current I_T                                          | 1392 uA |
   | I_T at RF CM -50 / +50 mV                                 | 1366 / 1411 uA |
   | bleed current, each side                                  | 636 uA |
   | fast CMFB sink, each side                                 | 60.6 uA |
   | quad current, each side                                   | 120.0 uA |
   | quad current at RF CM -50 / +50 mV                        | 107.2 / 129.4 uA |
   | quad current of one side over seeds, mean / sigma         | 121.2 / 16.91 uA |
   | quad current, mean of both sides over seeds, mean / sigma | 123.8 / 14.22 uA (11.5%) |
   | output common mode less VCM over seeds, mean / sigma      | +5.2 / 8.25 mV (worst of mean +- 3 sigma 30.0 mV) |
   | tail node                                                 | 0.222 V |
   | quad source node                                          | 0.542 V |
   | output common mode                                        | 1.204 V |
   | bias node IBIAS                                           | 0.797 V (797 mV from a rail) |
   | bias node PBLEED                                          | 0.377 V (377 mV from a rail) |
   | bias node G                                               | 0.495 V (495 mV from a rail) |
   | bias node VCASP                                           | 0.290 V (290 mV from a rail) |
   | bias node VCASN                                           | 1.667 V (133 mV from a rail) |
   | bias node VBCM                                            | 0.880 V (880 mV from a rail) |
   | bias node VDACC                                           | 0.618 V (618 mV from a rail) |
   | bias node VDACF                                           | 0.808 V (808 mV from a rail) |
   | bias node NFINE                                           | 0.654 V (654 mV from a rail) |
   | bias node CMA                                             | 0.374 V (374 mV from a rail) |
   | bias node CF                                              | 0.532 V (532 mV from a rail) |
   | bias node NF                                              | 0.940 V (860 mV from a rail) |
   | least VDS - VDSAT, tail                                   | 121 mV (MTAIL) |
   | least VDS - VDSAT, quad source                            | 195 mV (MRFP) |
   | least VDS - VDSAT, quad                                   | 127 mV (MQ2) |
   | least VDS - VDSAT, output                                 | 198 mV (MCPN) |
   | least VDS - VDSAT, loads                                  | 85 mV (MLN) |
   | least VDS - VDSAT, trim DAC                               | 64 mV (MDAC9) |
   | least VDS - VDSAT, any                                    | 64 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV                   | 69 mV (MDAC9) / 60 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV                  | 1.205 / 1.204 V |
   | C_int (corner's MiM)                                      | 33.6 fF |
   | C_eff                                                     | 75.0 fF (74.6 fF without the DAC) |
   | g_o, quad and NMOS cascode                                | 0.76 uS |
   | g_o, load and PMOS cascode                                | 0.73 uS |
   | g_o, trim DAC through the PMOS cascode                    | 0.05 uS |
   | g_o, reset switch (open)                                  | 0.00 uS |
   | g_o, sum                                                  | 1.54 uS |
   | g_o, each output (AC)                                     | 1.52 uS |
   | tau_o at codes 0 / 512 / 1023                             | 98.6 / 98.8 / 98.6 ns |
   | DAC at a load drain                                       | 2.692 uS, 13.89 fF |
   | DAC share of g_o / of C_eff                               | 3.6% / 0.54% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers                         | 21.58 / 29.27 mA/V2 |
   | K, DC of the cell / DC transfers / tables                 | 35.96 / 57.39 / 47.03 mA/V2 |
   | V_ideal                                                   | 250.1 mV |
   | leaky peak, margin over 100 mV                            | 248.7 mV, 2.49 |
   | held fraction at 6.25 ns                                  | 0.981 |
   | R_on, R_on C_eff                                          | 1366 ohm, 0.102 ns |
   | clear time constant from 20 mV (cell run)                 | 0.092 ns |
   | held value at the clear, left after 0.975 ns              | 243.3 mV, 0.0472 mV |
   | residue at 7.50 ns                                        | 0.075 mV |
   | DAC unit (LSB), fine step, coarse step                    | 17.0, 20.1, 1074 nA |
   | DAC fine range over a coarse step                         | 1.20 |
   | DAC range                                                 | -17.4 to 17.4 uA |
   | code step (fine) / LSB step                               | 1.31 / 1.10 mV |
   | trimmed residual (0.6 code step)                          | 0.78 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)                      | 3.24 uA (2.30, 2.26, 0.24) |
   | sigma dI, 30 seeds (mean)                                 | 2.67 uA (-0.62 uA) |
   | untrimmed end value at 3 sigma                            | 280 mV |
   | DAC range in sigma                                        | 6.5 |
   | range used at 4.5 sigma                                   | 0.69 |
   | noise of one window                                       | 2.97 mV rms |
   | CMFB, 5 uA step: peak, undershoot, left                   | 19.8 mV, 0.17, 0.003 |
   | supply                                                    | 1.943 mA (bleed sources 1469 uA, loads 223 uA, bias branches 71 uA, CMFB 108 uA, trim DAC 23 uA, IBIAS 50 uA) |
   | DOES NOT CLOSE                                            | the quad current's sigma is 11.5% of its mean, over 5% |

ss_hot
~~~~~~

::

   | quantity                                                  | value |
   | --------------------------------------------------------- | --- |
   | tau_m                                                     | 0.468 ns |
   | tail current I_T                                          | 1413 uA |
   | I_T at RF CM -50 / +50 mV                                 | 1386 / 1432 uA |
   | bleed current, each side                                  | 654 uA |
   | fast CMFB sink, each side                                 | 62.6 uA |
   | quad current, each side                                   | 115.0 uA |
   | quad current at RF CM -50 / +50 mV                        | 102.0 / 124.3 uA |
   | quad current of one side over seeds, mean / sigma         | 116.0 / 14.11 uA |
   | quad current, mean of both sides over seeds, mean / sigma | 118.1 / 11.54 uA (9.8%) |
   | output common mode less VCM over seeds, mean / sigma      | +5.1 / 6.73 mV (worst of mean +- 3 sigma 25.3 mV) |
   | tail node                                                 | 0.254 V |
   | quad source node                                          | 0.596 V |
   | output common mode                                        | 1.204 V |
   | bias node IBIAS                                           | 0.745 V (745 mV from a rail) |
   | bias node PBLEED                                          | 0.523 V (523 mV from a rail) |
   | bias node G                                               | 0.683 V (683 mV from a rail) |
   | bias node VCASP                                           | 0.405 V (405 mV from a rail) |
   | bias node VCASN                                           | 1.651 V (149 mV from a rail) |
   | bias node VBCM                                            | 0.928 V (872 mV from a rail) |
   | bias node VDACC                                           | 0.803 V (803 mV from a rail) |
   | bias node VDACF                                           | 1.065 V (735 mV from a rail) |
   | bias node NFINE                                           | 0.575 V (575 mV from a rail) |
   | bias node CMA                                             | 0.506 V (506 mV from a rail) |
   | bias node CF                                              | 0.707 V (707 mV from a rail) |
   | bias node NF                                              | 0.923 V (877 mV from a rail) |
   | least VDS - VDSAT, tail                                   | 101 mV (MTAIL) |
   | least VDS - VDSAT, quad source                            | 169 mV (MRFP) |
   | least VDS - VDSAT, quad                                   | 76 mV (MQ2) |
   | least VDS - VDSAT, output                                 | 87 mV (MCPN) |
   | least VDS - VDSAT, loads                                  | 128 mV (MLN) |
   | least VDS - VDSAT, trim DAC                               | 99 mV (MDAC9) |
   | least VDS - VDSAT, any                                    | 76 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV                   | 62 mV (MTAIL) / 73 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV                  | 1.205 / 1.204 V |
   | C_int (corner's MiM)                                      | 33.6 fF |
   | C_eff                                                     | 77.6 fF (77.0 fF without the DAC) |
   | g_o, quad and NMOS cascode                                | 1.13 uS |
   | g_o, load and PMOS cascode                                | 0.75 uS |
   | g_o, trim DAC through the PMOS cascode                    | 0.05 uS |
   | g_o, reset switch (open)                                  | 0.00 uS |
   | g_o, sum                                                  | 1.93 uS |
   | g_o, each output (AC)                                     | 1.91 uS |
   | tau_o at codes 0 / 512 / 1023                             | 81.0 / 81.2 / 81.0 ns |
   | DAC at a load drain                                       | 1.507 uS, 10.44 fF |
   | DAC share of g_o / of C_eff                               | 2.6% / 0.79% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers                         | 13.35 / 20.25 mA/V2 |
   | K, DC of the cell / DC transfers / tables                 | 22.15 / 38.51 / 28.32 mA/V2 |
   | V_ideal                                                   | 149.5 mV |
   | leaky peak, margin over 100 mV                            | 148.5 mV, 1.48 |
   | held fraction at 6.25 ns                                  | 0.977 |
   | R_on, R_on C_eff                                          | 678 ohm, 0.053 ns |
   | clear time constant from 20 mV (cell run)                 | 0.050 ns |
   | held value at the clear, left after 0.975 ns              | 144.6 mV, 0.0185 mV |
   | residue at 7.50 ns                                        | 0.035 mV |
   | DAC unit (LSB), fine step, coarse step                    | 18.8, 24.3, 1178 nA |
   | DAC fine range over a coarse step                         | 1.31 |
   | DAC range                                                 | -19.2 to 19.2 uA |
   | code step (fine) / LSB step                               | 1.52 / 1.17 mV |
   | trimmed residual (0.6 code step)                          | 0.91 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)                      | 2.46 uA (1.69, 1.78, 0.20) |
   | sigma dI, 30 seeds (mean)                                 | 2.07 uA (-0.70 uA) |
   | untrimmed end value at 3 sigma                            | 216 mV |
   | DAC range in sigma                                        | 9.3 |
   | range used at 4.5 sigma                                   | 0.49 |
   | noise of one window                                       | 3.07 mV rms |
   | CMFB, 5 uA step: peak, undershoot, left                   | 23.0 mV, 0.23, 0.011 |
   | supply                                                    | 1.978 mA (bleed sources 1509 uA, loads 211 uA, bias branches 71 uA, CMFB 111 uA, trim DAC 25 uA, IBIAS 50 uA) |
   | DOES NOT CLOSE                                            | the quad current's sigma is 9.77% of its mean, over 5% |

ff_cold
~~~~~~~

::

   | quantity                                                  | value |
   | --------------------------------------------------------- | --- |
   | tau_m                                                     | 0.468 ns |
   | tail current I_T                                          | 1392 uA |
   | I_T at RF CM -50 / +50 mV                                 | 1376 / 1406 uA |
   | bleed current, each side                                  | 629 uA |
   | fast CMFB sink, each side                                 | 58.4 uA |
   | quad current, each side                                   | 125.5 uA |
   | quad current at RF CM -50 / +50 mV                        | 117.8 / 132.3 uA |
   | quad current of one side over seeds, mean / sigma         | 127.3 / 16.33 uA |
   | quad current, mean of both sides over seeds, mean / sigma | 129.6 / 14.81 uA (11.4%) |
   | output common mode less VCM over seeds, mean / sigma      | +7.8 / 10.31 mV (worst of mean +- 3 sigma 38.7 mV) |
   | tail node                                                 | 0.302 V |
   | quad source node                                          | 0.570 V |
   | output common mode                                        | 1.207 V |
   | bias node IBIAS                                           | 0.761 V (761 mV from a rail) |
   | bias node PBLEED                                          | 0.422 V (422 mV from a rail) |
   | bias node G                                               | 0.526 V (526 mV from a rail) |
   | bias node VCASP                                           | 0.340 V (340 mV from a rail) |
   | bias node VCASN                                           | 1.678 V (122 mV from a rail) |
   | bias node VBCM                                            | 0.816 V (816 mV from a rail) |
   | bias node VDACC                                           | 0.635 V (635 mV from a rail) |
   | bias node VDACF                                           | 0.825 V (825 mV from a rail) |
   | bias node NFINE                                           | 0.613 V (613 mV from a rail) |
   | bias node CMA                                             | 0.396 V (396 mV from a rail) |
   | bias node CF                                              | 0.581 V (581 mV from a rail) |
   | bias node NF                                              | 0.887 V (887 mV from a rail) |
   | least VDS - VDSAT, tail                                   | 205 mV (MTAIL) |
   | least VDS - VDSAT, quad source                            | 167 mV (MRFP) |
   | least VDS - VDSAT, quad                                   | 136 mV (MQ2) |
   | least VDS - VDSAT, output                                 | 204 mV (MCPN) |
   | least VDS - VDSAT, loads                                  | 80 mV (MLN) |
   | least VDS - VDSAT, trim DAC                               | 74 mV (MDAC9) |
   | least VDS - VDSAT, any                                    | 74 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV                   | 77 mV (MDAC9) / 71 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV                  | 1.207 / 1.206 V |
   | C_int (corner's MiM)                                      | 23.2 fF |
   | C_eff                                                     | 63.6 fF (63.2 fF without the DAC) |
   | g_o, quad and NMOS cascode                                | 0.89 uS |
   | g_o, load and PMOS cascode                                | 0.89 uS |
   | g_o, trim DAC through the PMOS cascode                    | 0.06 uS |
   | g_o, reset switch (open)                                  | 0.00 uS |
   | g_o, sum                                                  | 1.84 uS |
   | g_o, each output (AC)                                     | 1.81 uS |
   | tau_o at codes 0 / 512 / 1023                             | 70.0 / 70.2 / 70.0 ns |
   | DAC at a load drain                                       | 2.772 uS, 14.00 fF |
   | DAC share of g_o / of C_eff                               | 3.3% / 0.66% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers                         | 22.88 / 31.91 mA/V2 |
   | K, DC of the cell / DC transfers / tables                 | 33.23 / 61.77 / 54.86 mA/V2 |
   | V_ideal                                                   | 312.4 mV |
   | leaky peak, margin over 100 mV                            | 310.2 mV, 3.10 |
   | held fraction at 6.25 ns                                  | 0.972 |
   | R_on, R_on C_eff                                          | 711 ohm, 0.045 ns |
   | clear time constant from 20 mV (cell run)                 | 0.041 ns |
   | held value at the clear, left after 0.975 ns              | 300.6 mV, 0.0135 mV |
   | residue at 7.50 ns                                        | 0.031 mV |
   | DAC unit (LSB), fine step, coarse step                    | 20.0, 24.8, 1286 nA |
   | DAC fine range over a coarse step                         | 1.19 |
   | DAC range                                                 | -20.4 to 20.4 uA |
   | code step (fine) / LSB step                               | 1.88 / 1.52 mV |
   | trimmed residual (0.6 code step)                          | 1.13 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)                      | 3.39 uA (2.42, 2.36, 0.28) |
   | sigma dI, 30 seeds (mean)                                 | 2.78 uA (-0.76 uA) |
   | untrimmed end value at 3 sigma                            | 345 mV |
   | DAC range in sigma                                        | 7.4 |
   | range used at 4.5 sigma                                   | 0.61 |
   | noise of one window                                       | 3.55 mV rms |
   | CMFB, 5 uA step: peak, undershoot, left                   | 19.1 mV, 0.14, 0.006 |
   | supply                                                    | 1.943 mA (bleed sources 1451 uA, loads 231 uA, bias branches 73 uA, CMFB 111 uA, trim DAC 27 uA, IBIAS 50 uA) |
   | DOES NOT CLOSE                                            | the output common mode lies 38.75 mV from VCM at mean +- 3 sigma, over 30 mV |
   | DOES NOT CLOSE                                            | the quad current's sigma is 11.4% of its mean, over 5% |

ff_hot
~~~~~~

::

   | quantity                                                  | value |
   | --------------------------------------------------------- | --- |
   | tau_m                                                     | 0.468 ns |
   | tail current I_T                                          | 1413 uA |
   | I_T at RF CM -50 / +50 mV                                 | 1395 / 1427 uA |
   | bleed current, each side                                  | 651 uA |
   | fast CMFB sink, each side                                 | 59.9 uA |
   | quad current, each side                                   | 115.5 uA |
   | quad current at RF CM -50 / +50 mV                        | 107.0 / 122.6 uA |
   | quad current of one side over seeds, mean / sigma         | 117.0 / 13.37 uA |
   | quad current, mean of both sides over seeds, mean / sigma | 118.8 / 11.93 uA (10.0%) |
   | output common mode less VCM over seeds, mean / sigma      | +7.9 / 8.22 mV (worst of mean +- 3 sigma 32.5 mV) |
   | tail node                                                 | 0.306 V |
   | quad source node                                          | 0.626 V |
   | output common mode                                        | 1.207 V |
   | bias node IBIAS                                           | 0.708 V (708 mV from a rail) |
   | bias node PBLEED                                          | 0.572 V (572 mV from a rail) |
   | bias node G                                               | 0.723 V (723 mV from a rail) |
   | bias node VCASP                                           | 0.462 V (462 mV from a rail) |
   | bias node VCASN                                           | 1.664 V (136 mV from a rail) |
   | bias node VBCM                                            | 0.840 V (840 mV from a rail) |
   | bias node VDACC                                           | 0.819 V (819 mV from a rail) |
   | bias node VDACF                                           | 1.083 V (717 mV from a rail) |
   | bias node NFINE                                           | 0.529 V (529 mV from a rail) |
   | bias node CMA                                             | 0.527 V (527 mV from a rail) |
   | bias node CF                                              | 0.760 V (760 mV from a rail) |
   | bias node NF                                              | 0.865 V (865 mV from a rail) |
   | least VDS - VDSAT, tail                                   | 157 mV (MTAIL) |
   | least VDS - VDSAT, quad source                            | 151 mV (MRFP) |
   | least VDS - VDSAT, quad                                   | 89 mV (MQ2) |
   | least VDS - VDSAT, output                                 | 95 mV (MCPN) |
   | least VDS - VDSAT, loads                                  | 129 mV (MLN) |
   | least VDS - VDSAT, trim DAC                               | 116 mV (MDAC9) |
   | least VDS - VDSAT, any                                    | 89 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV                   | 92 mV (MQ2) / 87 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV                  | 1.207 / 1.207 V |
   | C_int (corner's MiM)                                      | 23.2 fF |
   | C_eff                                                     | 66.0 fF (65.4 fF without the DAC) |
   | g_o, quad and NMOS cascode                                | 1.18 uS |
   | g_o, load and PMOS cascode                                | 0.79 uS |
   | g_o, trim DAC through the PMOS cascode                    | 0.05 uS |
   | g_o, reset switch (open)                                  | 0.00 uS |
   | g_o, sum                                                  | 2.02 uS |
   | g_o, each output (AC)                                     | 2.00 uS |
   | tau_o at codes 0 / 512 / 1023                             | 65.8 / 65.9 / 65.8 ns |
   | DAC at a load drain                                       | 1.526 uS, 10.16 fF |
   | DAC share of g_o / of C_eff                               | 2.5% / 0.90% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers                         | 13.47 / 20.91 mA/V2 |
   | K, DC of the cell / DC transfers / tables                 | 19.62 / 38.59 / 29.85 mA/V2 |
   | V_ideal                                                   | 177.3 mV |
   | leaky peak, margin over 100 mV                            | 175.9 mV, 1.76 |
   | held fraction at 6.25 ns                                  | 0.971 |
   | R_on, R_on C_eff                                          | 460 ohm, 0.030 ns |
   | clear time constant from 20 mV (cell run)                 | 0.029 ns |
   | held value at the clear, left after 0.975 ns              | 170.2 mV, 0.0091 mV |
   | residue at 7.50 ns                                        | 0.022 mV |
   | DAC unit (LSB), fine step, coarse step                    | 21.6, 28.2, 1373 nA |
   | DAC fine range over a coarse step                         | 1.28 |
   | DAC range                                                 | -22.1 to 22.1 uA |
   | code step (fine) / LSB step                               | 2.05 / 1.57 mV |
   | trimmed residual (0.6 code step)                          | 1.23 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)                      | 2.52 uA (1.73, 1.81, 0.22) |
   | sigma dI, 30 seeds (mean)                                 | 2.11 uA (-0.79 uA) |
   | untrimmed end value at 3 sigma                            | 260 mV |
   | DAC range in sigma                                        | 10.4 |
   | range used at 4.5 sigma                                   | 0.43 |
   | noise of one window                                       | 3.62 mV rms |
   | CMFB, 5 uA step: peak, undershoot, left                   | 22.5 mV, 0.19, 0.010 |
   | supply                                                    | 1.977 mA (bleed sources 1502 uA, loads 209 uA, bias branches 73 uA, CMFB 114 uA, trim DAC 29 uA, IBIAS 50 uA) |
   | DOES NOT CLOSE                                            | the output common mode lies 32.52 mV from VCM at mean +- 3 sigma, over 30 mV |
   | DOES NOT CLOSE                                            | the quad current's sigma is 10% of its mean, over 5% |

Against the study core
----------------------

The plan's operating point was measured on a study core with an ideal tail, bleeds, CMFB and DAC and ideal cascode biases (the plan, section Operating point). The table below holds every quantity for which the run of ``make sizing`` at commit c6ab30b differs from the study by more than 15%, as ranges over the corners. The differences are worked from the run's json.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 10 34

   * - quantity
     - study core
     - sized (c6ab30b)
     - difference
     - reason
   * - K for the pulse
     - 14.1 (tt), 17.7 (ss_cold), 10.5 (ss_hot), 19.6 (ff_cold), 12.0 (ff_hot) mA/V²
     - 17.06, 21.58, 13.35, 22.88, 13.47 mA/V² (transient)
     - +12 to +27%
     - The quad runs at gm/ID 15 and is twice as wide as the study's.
   * - C_eff
     - 60 to 64 fF
     - 63.6 to 77.6 fF
     - +3 to +25% against 62 fF
     - Besides C_int, C_eff holds 40.4 to 44.0 fF of the devices at the outputs and the 10 fF loads, and the cascodes are wider than the study's.
   * - C_int
     - 40 fF (30 fF in the probe after the design review, finding V1)
     - 23.2 to 33.6 fF
     - -42 to -16% against 40 fF
     - The loop sets C_int for a peak margin near 1.5 at the worst corner, and the kit's MiM corners move it by -17 to +19% from tt.
   * - g_o, each output
     - 2.2 to 4.4 uS
     - 1.52 to 2.00 uS
     - -54 to -31%
     - The DAC adds 0.05 to 0.06 uS through the PMOS cascode, where the study's PMOS DAC added about 1.5 uS (the plan, section The correlator), and the cascodes are wider.
   * - tau_o
     - 28 to 57 ns
     - 65.8 to 98.6 ns (least of the three codes)
     - +73 to +135%
     - Lower g_o.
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
     - gm/ID 8 with a VSD target of 0.355 V.
   * - least VDS - VDSAT of the loads
     - 66 mV at ss 85 C
     - 80 mV (ff_cold)
     - +21%
     - gm/ID 8 with a VSD target of 0.355 V. At ss_hot the loads keep 128 mV.
   * - PMOS cascodes
     - 20/0.3 um
     - 72/0.3 um
     - +260%
     - gm/ID 12, in saturation with the RF common mode 50 mV low.
   * - reset switch PMOS
     - 8/0.15 um (the plan, section Reset)
     - 13.5/0.15 um
     - +69%
     - Widened by the loop on the earlier design, whose larger C_eff put the residue at ss_cold over 0.8 of its budget. The loop does not narrow it.
   * - sigma of the difference current
     - 3.5 to 4.2 uA (the plan, section Offset)
     - 2.07 to 2.78 uA over 30 seeds
     - -34 to -41%
     - Not split by the sizing. The quad devices have 2.1 times the study's gate area.
   * - untrimmed end value at 3 sigma
     - 378 to 506 mV (the plan, section Offset)
     - 216 to 345 mV
     - -32 to -43%
     - Smaller sigma.
   * - DAC LSB and range
     - 25 nA, ±25.6 uA, 5.7 sigma at the worst corner (the plan, section Offset)
     - 17.0 to 21.6 nA, ±17.4 to ±22.1 uA, 6.5 to 10.4 sigma of the seeds
     - LSB and range -14 to -32%
     - The loop sets the range at 5 Pelgrom sigma at the worst corner, and the Pelgrom sigma exceeds the seeds' sigma.
   * - code step
     - 1.8 to 2.0 mV (the plan, section Offset)
     - 1.31 to 2.05 mV (fine step)
     - +3 to -27%
     - A smaller fine step (20.1 to 28.2 nA), and at the ss corners a larger C_eff.
   * - noise of one window
     - about 3 mV rms (the plan, section Offset)
     - 2.97 to 3.62 mV rms
     - -1 to +21%
     - Not split against the study. The sizing counts the drain noise of the loads and the quad devices only (see `Known limits of the models`_).
   * - supply
     - 1.4 mA of tail current, with the CMFB, the bias branches and the DAC's reference on top
     - 1.943 to 1.978 mA in all
     - +39 to +41% against the tail alone
     - The sized figure counts every branch and IBIAS, the bleeds also supply the fast CMFB loop's sinks, and the bleeds' reference of 8 fingers draws 200 uA.

I_T, the bleed and quad currents, the held fraction at the end of the window (0.971 to 0.981) and the leaky peak (210.5 mV at tt and 148.5 mV at ss_hot, against 199 and 143 mV) lie within 15% of the study. The LO common mode moved from 1.50 to 1.40 V, as the plan foresaw.

Budgets
-------

Every budget but two closes at every corner in the run of ``make sizing`` at commit c6ab30b. The output common mode over the seeds misses at ff_cold and ff_hot, and the quad current's spread misses at every corner, each on a ``DOES NOT CLOSE`` line of its corner's table (see `Open points`_). The table gives each budget's worst figure in that run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 16

   * - budget
     - limit
     - worst figure
     - corner
   * - leaky peak, margin over 100 mV
     - at least 1.4
     - 1.48 (148.5 mV)
     - ss_hot
   * - tau_o at codes 0, 512 and 1023
     - at least 20 ns
     - 65.8 ns
     - ff_hot
   * - least VDS - VDSAT
     - at least 50 mV
     - 64 mV (MDAC9)
     - ss_cold
   * - least VDS - VDSAT at RF CM -50 / +50 mV
     - at least 50 mV
     - 60 mV (MDAC9, RF CM +50 mV)
     - ss_cold
   * - bias node from a rail
     - at least 100 mV
     - 122 mV (VCASN)
     - ff_cold
   * - DAC range in sigma of the seeds
     - at least 5
     - 6.5
     - ss_cold
   * - code step (fine)
     - at most 2.5 mV
     - 2.05 mV
     - ff_hot
   * - residue at 7.50 ns
     - at most 2.5 mV
     - 0.075 mV
     - ss_cold
   * - supply
     - at most 3 mA
     - 1.978 mA
     - ss_hot
   * - undershoot of the 5 uA common-mode step
     - at most 0.30 of its peak
     - 0.23
     - ss_hot
   * - common mode left by the step at 25 to 28 ns
     - at most 0.10 of its peak
     - 0.011
     - ss_hot
   * - output common mode over the seeds, abs(mean +- 3 sigma) from VCM
     - at most 30 mV
     - 38.7 mV (does not close, also at ff_hot)
     - ff_cold
   * - quad current's sigma over the seeds
     - at most 5% of its mean
     - 11.5% (does not close at any corner)
     - ss_cold
   * - DAC device area
     - at most 300 um²
     - 277 um²
     - every corner
   * - DAC share of g_o
     - at most 10%
     - 3.6%
     - ss_cold
   * - DAC share of C_eff
     - at most 3%
     - 0.90%
     - ff_hot

The DAC's share of g_o is its part through the PMOS cascode over the sum of the parts, because without the DAC's current the CMFB moves the loads' operating point, and an AC run without the DAC then differs by more than the DAC's own conductance. The sum of the parts lies within 1.5% of the AC run's g_o at every corner.

The lines nearest their limits, among those that close, are the following.

- The least VDS - VDSAT with the RF common mode moved is 60 mV (MDAC9 at ss_cold), against 50 mV.
- The least VDS - VDSAT at the nominal RF common mode is 64 mV (MDAC9 at ss_cold).
- The DAC's device area is 277 of 300 um².
- VCASN lies 122 mV from VDD at ff_cold, against 100 mV.
- The code step at ff_hot and ff_cold (2.05 and 1.88 mV) uses three quarters or more of its 2.5 mV.

