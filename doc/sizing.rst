Sizing of the correlator
========================

The correlator cell is sized by code. The sizing takes each device size from gm/ID tables of the kit's 1.8 V FETs at tt, writes the cell as a netlist, and simulates it in ngspice at the five corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, each with its own passive corner). It then moves C_int, the reset switch, the trim DAC's coarse current, the sink ratio of the CMFB's fast loop, the tail's finger count and the bleed mirror's ratio toward their budgets, and repeats until nothing moves. A final pass adds 30 mismatch seeds at each corner. The schematic takes its sizes from the result.

Every figure of the cell in this guide comes from one run, ``make sizing`` at commit 6483a54, and each section names that run again where it quotes figures. That run gave the same sizes and the same figures as the run at commit 9b8a02b, which the schematic's benches were run on, apart from the clear of the outputs, which it added, and the residue that it now takes from that clear (see `Reset switch`_). The study core's figures, quoted for comparison, are the plan's. The schematic drawn from this run and its benches check the same figures on the drawn cell (design review, section Pulse bench on the schematic).

Running the sizing
------------------

You need ngspice on ``PATH`` and ``PDK_ROOT`` set to the kit, because the runs include the kit's corner sections and the mismatch estimate reads the kit's VT mismatch coefficients. Then run::

   make sizing

This runs ``python -m nepcorr.sizing --out build/sizing.json``. By default it starts one ngspice job for each CPU (``--jobs`` sets the count) and uses 30 seeds in the final pass (``--seeds``). Every run keeps its deck and its log under ``build/sizing/``, in one folder for each pass, corner and run.

The command prints one line for each pass of the loop, a line on the pulse, a line on the trim DAC, the device table, and one table for each corner. Last it prints the waveform of a common-mode step at the corner where the step overshoots most, and it ends with ``wrote build/sizing.json``. A budget that does not close is printed in its corner's table on a line of its own that begins ``DOES NOT CLOSE``. Otherwise the table ends with ``all close at this corner``. Keep the printed output beside the json when you cite a run (for example ``make sizing | tee build/sizing.txt``).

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
     - the bias targets behind some sizes (the IBIAS finger's VGS, the NMOS cascode's VGS, the VCASP target, the loads' VSG with G's diode current, and the fast CMFB loop's sink at balance)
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

The sizes below are those of the run of ``make sizing`` at commit 6483a54, read from the ``devices`` and ``capacitors`` entries of its json. Sizes do not change with the corner.

Devices
~~~~~~~

W is the total width of a device, split over its fingers. The CMFB's slow loop is MTRP to MPMG, and its fast loop is MFS1 to MNSB. The fine DAC's diode is 14 separate devices, MNFINE0 to MNFINE13. The trim DAC's bits are MDAC0 to MDAC9, each with its steering pair (MSTP, MSTN) and its inverter (MINVN, MINVP).

========  =============  ======  ======  =======
device    part           W (um)  L (um)  fingers
========  =============  ======  ======  =======
MNREF     tail mirror    10.08   0.5     2
MTAIL     tail mirror    307.44  0.5     61
MNBLEED   bias branches  10.32   0.5     2
MNCASP    bias branches  5.04    0.5     1
MNCASN    bias branches  5.04    0.5     1
MRFP      RF pair        22.6    0.15    5
MRFN      RF pair        22.6    0.15    5
MBREF     bleed sources  5.66    0.5     2
MBREFC    bleed sources  5.66    0.3     2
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
MLP       loads          33.92   0.5     5
MLN       loads          33.92   0.5     5
MCPP      PMOS cascodes  69.8    0.3     14
MCPN      PMOS cascodes  69.8    0.3     14
MBCASP    bias branches  1.64    0.5     1
MBCASN    bias branches  2.12    0.5     1
MTRP      CMFB           0.43    0.3     1
MTRN      CMFB           0.43    0.3     1
MTRC1     CMFB           0.43    0.3     1
MTRC2     CMFB           0.43    0.3     1
MCMA      CMFB           4.92    0.5     1
MCMB      CMFB           4.92    0.5     1
MPMA      CMFB           11.72   0.5     4
MPMB      CMFB           2.93    0.5     1
MPMG      CMFB           5.16    0.5     1
MFS1      CMFB           1       0.3     1
MFS2      CMFB           1       0.3     1
MFR1      CMFB           1       0.3     1
MFR2      CMFB           1       0.3     1
MFT       CMFB           10.08   0.5     2
MPF1      CMFB           3.01    0.15    1
MPF2      CMFB           3.01    0.15    1
MNF       CMFB           0.64    0.15    1
MNSA      CMFB           1.69    0.15    1
MNSB      CMFB           1.69    0.15    1
MPBCM     bias branches  2.83    0.5     1
MCMR      bias branches  4.92    0.5     1
MTRR      bias branches  0.86    0.3     2
MSWN      reset switch   2       0.15    2
MSWP      reset switch   13.5    0.15    2
MSWNDP    reset switch   1       0.15    1
MSWPDP    reset switch   6.75    0.15    1
MSWNDN    reset switch   1       0.15    1
MSWPDN    reset switch   6.75    0.15    1
MNDACC    trim DAC       1.17    0.5     1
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

The gate area is 755 um², of which the trim DAC takes 277 um².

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
     - 2.79 by 2.79
   * - CINT1
     - integrating capacitor
     - OUTN to OUTP
     - 2.79 by 2.79

In the run at commit 6483a54, C_int (both halves together) was 34.6 fF at tt, 41.1 fF at ss_cold and ss_hot (high MiM corner) and 28.8 fF at ff_cold and ff_hot (low MiM corner). No other capacitor is placed on the outputs, because both loops of the CMFB are compensated on nodes that carry the common mode only (see `CMFB`_).

Currents
~~~~~~~~

The measured currents below are those that ``make sizing`` printed at commit 6483a54, as the range over the five corners with tt in parentheses. The design values are set by the sizes.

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
     - 631 to 652 uA (644 uA)
     - 26 fingers of the bleed mirror against its 2 reference fingers, fed by MNBLEED
   * - fast CMFB sink, each side
     - 50.7 to 69.5 uA (60.2 uA)
     - MNSA and MNSB at 2.639 times MNF, which carries the fast pair's sensed half, so 66.0 uA at balance
   * - quad, each side
     - 113.0 to 123.4 uA (119.1 uA)
     - the tail's half and the fast sink, less the bleed
   * - loads, both together
     - 210 to 227 uA (220 uA)
     - the CMFB through MPMG, the loads' master
   * - CMFB, from VDD
     - 113 to 129 uA (119 uA)
     - at balance 50 uA in the slow loop (25 uA in MPMA, 6.25 uA in MPMB, 18.75 uA in MPMG) and 75 uA in the fast loop (25 uA each in MPF1, MPF2 and the pair's VCM half)
   * - bias branches, from VDD
     - 76 to 78 uA (77 uA)
     - 25 uA each for VCASP, VCASN and the VBCM replica
   * - trim DAC, from VDD
     - 21 to 27 uA (24 uA)
     - the coarse master's feed from IBIAS (MNDACC)
   * - supply
     - 1.786 to 1.865 mA (1.828 mA)
     - the sum of the above and IBIAS, read at VDD, because the runs' IBIAS source hangs from VDD

The supply by branch counts the PMOS sources at VDD and the NMOS drains at VDD, which are those of the fast pair's VCM half (MFR1 and MFR2).

Bias nodes
~~~~~~~~~~

Every bias node of the cell is printed at every corner with its distance from the nearer rail. The figures are those of ``make sizing`` at commit 6483a54, in volts.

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
     - the NMOS mirror (tail, bias slaves, MNDACC, MFT)
     - 0.749
     - 0.797
     - 0.745
     - 0.761
     - 0.708
   * - PBLEED
     - the bleed mirror and the VBCM replica's PMOS
     - 0.476
     - 0.378
     - 0.524
     - 0.422
     - 0.572
   * - G
     - the loads, set by the CMFB's slow loop
     - 0.612
     - 0.503
     - 0.678
     - 0.536
     - 0.713
   * - VCASP
     - the PMOS cascodes
     - 0.394
     - 0.307
     - 0.427
     - 0.356
     - 0.481
   * - VCASN
     - the NMOS cascodes
     - 1.663
     - 1.667
     - 1.651
     - 1.678
     - 1.664
   * - VBCM
     - the slow loop's common-gate NMOS (MCMA, MCMB)
     - 0.856
     - 0.898
     - 0.899
     - 0.832
     - 0.816
   * - VDACC
     - the coarse DAC's unit fingers
     - 0.731
     - 0.625
     - 0.812
     - 0.640
     - 0.826
   * - VDACF
     - the fine DAC's unit fingers
     - 0.963
     - 0.812
     - 1.071
     - 0.828
     - 1.088
   * - NFINE
     - the 14:1 NMOS mirror of the fine reference
     - 0.584
     - 0.649
     - 0.569
     - 0.609
     - 0.524
   * - CMA
     - the slow loop's PMOS mirror (MPMB)
     - 0.681
     - 0.565
     - 0.753
     - 0.598
     - 0.787
   * - CF
     - the fast loop's PMOS mirror (MPF2)
     - 0.938
     - 0.752
     - 0.964
     - 0.902
     - 1.111
   * - NF
     - the fast loop's sinks (MNSA, MNSB)
     - 0.906
     - 0.953
     - 0.944
     - 0.867
     - 0.873

VCASN is the node nearest a rail at every corner, 122 mV below VDD at ff_cold and 133 to 149 mV at the others. Every other node lies at least 307 mV inside the rails (VCASP at ss_cold).

Design choices
--------------

Pulse
~~~~~

tau_m is chosen to maximise the pulse's energy within 1 to 3 GHz while its half-power band stays inside that range. In the run at commit 6483a54 this gave tau_m = 0.468 ns, a half-power band of 1.053 to 2.460 GHz and 89.7% of the energy within 1 to 3 GHz. At 144 mV p-p the correlation integral of two synchronized pulses is 1.738e-12 V²s.

Multiplier gain
~~~~~~~~~~~~~~~

K is taken from a transient of the whole cell at each corner (design review, P1). RF and LO carry the pulse bench's synchronized pulses at 144 mV p-p, centred at 3.75 ns, with the trim code at 512 and RST released. Both outputs are held by voltage sources at the corner's own output common mode, read from its operating point. The fast CMFB loop moves the quad current with the outputs' common mode, so holding the outputs at VCM instead would run the quad at another current. The transient is run once with RF and once with RF inverted, and half the difference of the held currents is the differential output current, from which the DC offset current drops out. K (transient) is the charge of that current over the window (1.25 to 6.25 ns) divided by the integral of v_RF·v_LO. The leaky peak is the response of C_eff and tau_o to the same current waveform, and V_ideal is K times the integral over 2·C_eff.

The corner tables print four more forms of K for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 58

   * - form of K
     - how it is taken
   * - DC transfers, pulse
     - The pulse is driven through DC transfers of the RF pair and one quad pair at the cell's own node voltages. This was the sizing's K in the earlier design.
   * - DC of the cell
     - The cell's own DC gain, from four operating points with RF and LO at ±5 mV in the four pairings and the outputs held as in the transient.
   * - DC transfers, small signal
     - The same four pairings at ±5 mV, worked through the DC transfers.
   * - tables
     - gm_RF·dgm_LO/dI_pair from the gm/ID tables at the cell's bias.

The table gives them for the run at commit 6483a54, in mA/V², with the voltage at which the outputs were held.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - outputs held at (V)
     - 1.194
     - 1.202
     - 1.199
     - 1.192
     - 1.196
   * - K, pulse transient
     - 17.24
     - 21.73
     - 13.54
     - 22.85
     - 13.57
   * - K, DC transfers, pulse
     - 24.46
     - 29.49
     - 20.33
     - 31.79
     - 20.77
   * - K, DC of the cell
     - 26.67
     - 36.58
     - 21.62
     - 33.69
     - 19.01
   * - K, DC transfers, small signal
     - 46.29
     - 56.75
     - 38.02
     - 62.59
     - 38.77
   * - K, tables
     - 36.20
     - 47.89
     - 27.06
     - 56.08
     - 29.21

The DC transfers overstate the cell's gain. At small signal they give 1.55 (ss_cold) to 2.04 (ff_hot) times the cell's own DC K, and 1.74 times at tt (46.29 against 26.67 mA/V²). The pulse's K from the transient is 0.65 to 0.74 times the K that the DC transfers give for the same pulse. For this reason the peak is no longer sized from the DC transfers.

Tail and bleeds
~~~~~~~~~~~~~~~

IBIAS (50 uA) enters 2 reference fingers, so each IBIAS finger of 5.04/0.5 um carries 25 uA. The tail is 61 such fingers. The finger count is set by the sizing loop so that I_T is 1.4 mA at tt with the tail at its own VDS, which is lower than the reference's. When the loop was first run (commit 3e7945f), it started from 56 fingers, the nominal count for 1.4 mA, and moved to 61.

The bleeds are 26 fingers a side of a PMOS cascode mirror whose cascode gates are tied to VSS. Besides the tail's half less the quad current, they supply the sinks of the CMFB's fast loop, so the finger count is 23 plus the sink's balance current in 25 uA fingers (66.0 uA, rounded to 3). The mirror's master is fed by an NMOS slave of the IBIAS mirror (MNBLEED), and that slave is scaled by 1.024 so that the bleed at tt is half the tail less 125 uA plus the sink's 66.0 uA. The quad current is the difference of large currents (the tail's half and the sink against the bleed), so small errors in any of the mirrors move it by a large share. The loop sets the tail count and the slave's scale together.

In the run at commit 6483a54 the bleed at tt was 644 uA, on its target, but the sinks carried 60.2 uA rather than 66.0 uA, so the quad current was 119.1 uA a side.

RF pair
~~~~~~~

The RF pair (22.6/0.15 um, 5 fingers) is sized at a gm/ID of 8. This is low enough that its VGS leaves the pair's VDS above the tail's. In the run at commit 6483a54 the quad source node was at 0.588 V and the tail node at 0.269 V at tt, which leaves the pair about 0.32 V of VDS. The RF pair and the tail share the room between the quad source node and VSS, so they trade headroom when the RF common mode moves. The sizing therefore prints the least VDS - VDSAT and the quad current with the RF common mode 50 mV low and high. In this run the quad current moved by only 1.6 to 3.2 uA a side over that range, because the fast CMFB loop adjusts its sinks at the quad sources to hold the output common mode.

Quad
~~~~

The quad devices (25.2/0.5 um, 4 fingers) are sized at a gm/ID of 15 with a VDS target of 0.22 V. A higher gm/ID raised the pulse gain K. With the quad at gm/ID 13, the leaky peak at ss_hot fell under the margin of 1.4 during the sizing's development, on the earlier design. Raising the quad's gm/ID is the plan's own lever for the peak at ss 85 C (the plan, section Risks).

LO common mode and VCASN
~~~~~~~~~~~~~~~~~~~~~~~~

The LO common mode is 1.40 V, where the plan's study core used 1.50 V. VCASN is made by a PMOS in triode with its gate at VSS (MBCASN, 2.12/0.5 um), fed 25 uA by an IBIAS slave, and aimed at 1.675 V at tt. The NMOS cascodes' width (33.18/0.3 um, 7 fingers) is solved so that the quad keeps its VDS target of 0.22 V under that gate voltage. The json's notes give the resulting cascode VGS as 0.885 V over a quad drain of 0.790 V.

This answers the design review, finding V1, where the study core's cascode gate sat above the supply. In the run at commit 6483a54 VCASN was 1.651 to 1.678 V (1.663 V at tt), and every bias node lay at least 0.1 V inside the rails at every corner. The least distance for each corner was 137 mV (tt), 133 mV (ss_cold), 149 mV (ss_hot), 122 mV (ff_cold) and 136 mV (ff_hot), each at VCASN.

Loads and PMOS cascodes
~~~~~~~~~~~~~~~~~~~~~~~

The loads (33.92/0.5 um, 5 fingers) are sized at a gm/ID of 8 with a VSD target of 0.335 V. They carry the quad current less half of the trim DAC's current, which enters the loads' drains. The PMOS cascodes (69.8/0.3 um, 14 fingers) are sized at a gm/ID of 12, which keeps them in saturation with the RF common mode 50 mV low. The VSD target was 0.35 V in the earlier design, and it was lowered so that the PMOS cascodes keep 50 mV of headroom with the RF common mode 50 mV low at ss_hot. With the RF common mode 50 mV low at ss_hot, the run at commit 6483a54 gave a least VDS - VDSAT of 62 mV over all devices, in MTAIL, so the cascodes kept more than that. VCASP comes from a diode-connected PMOS (MBCASP, 1.64/0.5 um) fed 25 uA and sized so that its VSG equals the cascode's VSG plus the load's VSD target. The json's notes give the VCASP target as 0.374 V.

CMFB
~~~~

The CMFB holds the outputs' common mode at VCM with two loops, and neither has a capacitor. The earlier design compensated one loop with MiM capacitors from G to each output (CCP and CCN). G is a ground for the differential signal, so those capacitors integrated the signal too, and they held most of C_eff. Both loops now act on nodes that carry the common mode only, and C_eff fell to 60.3 to 75.8 fF in the run at commit 6483a54.

The slow loop is the triode CMFB into G. Two triode NMOS sense the outputs (MTRP and MTRN, gates at OUTP and OUTN) and two carry the reference (MTRC1 and MTRC2, gates at VCM). Each is one finger of 0.43/0.3 um, so the outputs see little gate capacitance. Each pair sits under a common-gate NMOS at VBCM (MCMA over the sensed pair, MCMB over the reference pair). VBCM comes from a replica of the sensed branch (MPBCM, MCMR and MTRR, whose two triode fingers sit at VCM), fed from the bleed mirror. At balance each pair carries 25 uA. A PMOS mirror of 4 to 1 (MPMA of 4 fingers as the diode at CMA, MPMB of 1) copies a quarter of the sensed current into G, so that the fast loop sets the step response. The diode-connected PMOS at G (MPMG) takes the rest of the reference pair's current, 18.75 uA at balance, and is the master of the loads. Its width is chosen so that its VSG at 18.75 uA equals the loads' VSG of 1.167 V.

The fast loop is a differential pair against VCM. MFS1 and MFS2 (gates at OUTP and OUTN, drains at CF) face MFR1 and MFR2 (gates at VCM, drains at VDD) on a common source FS, and the tail MFT is two IBIAS fingers (50 uA). The sensed half, 25 uA at balance, feeds a PMOS mirror (MPF1 as the diode at CF, and MPF2) and then an NMOS mirror (MNF as the diode at NF), whose slaves MNSA and MNSB sink from the quad sources XA and XB. When the outputs' common mode rises, the sinks draw more, the quad current rises, and the outputs are pulled back down.

The sinks are placed at the quad sources because, with the LO at rest, a quad pair splits its source current evenly between the outputs. They therefore move the common mode only, and their noise and mismatch reach the outputs as common mode. During the LO pulse they are steered as the RF pair's current is. The bleeds carry the sinks' current too (see `Tail and bleeds`_). Every mirror of the fast loop is at L = 0.15 um, to keep its poles high above the loop's crossing. CF and NF are bias nodes of the fast loop and are reported with the others.

The fast loop sets the step response and carries most of the loop's gain at DC. Its gain is set by the sink ratio (``fast_sink_ratio``), the width of MNSA and MNSB over that of MNF, and this ratio is the knob that the sizing loop moves for the overshoot. It was 2.639 in the run at commit 6483a54 (1.69 against 0.64 um), so each sink carries 66.0 uA at balance.

The plan's parts table (the plan, section The correlator) lists no compensation capacitors, and the CMFB part again holds transistors only. It has 19 of them, and the 3 of the VBCM replica are counted among the bias branches.

Common-mode step
~~~~~~~~~~~~~~~~

The common-mode loop is checked with a current step. With RST asserted, so that the outputs' difference is held, and 10 fF on each output, 5 uA is stepped into each output at 3 ns. The shift is the common mode's mean over 25 to 28 ns less its value at 2.9 ns. The overshoot is the common mode's peak above that mean, as a fraction of the shift. It must lie within 0.15 to 0.30 at every corner. The table gives both at every corner in the run at commit 6483a54. The common mode did not fall below its start at any corner.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - shift (mV)
     - 17.6
     - 16.0
     - 18.0
     - 18.2
     - 19.1
   * - overshoot
     - 0.23
     - 0.28
     - 0.26
     - 0.16
     - 0.18

The sizing prints the waveform at the corner of the largest overshoot, which was ss_cold (0.28) in this run. The common mode peaks within 0.5 ns of the step and lies within 0.1 mV of its final value by 8 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 30

   * - time (ns)
     - common mode above its start (mV)
   * - 3.25
     - 15.2
   * - 3.50
     - 20.4
   * - 3.75
     - 18.3
   * - 4.00
     - 17.0
   * - 4.50
     - 17.1
   * - 5.00
     - 16.7
   * - 6.00
     - 16.3
   * - 8.00
     - 16.0
   * - 12.00
     - 16.0
   * - 20.00
     - 16.0
   * - 27.00
     - 16.0

C_int
~~~~~

C_int is adjusted by the loop. When the worst corner's leaky peak gives a margin outside 1.4 to 1.7 over 100 mV, the loop rescales the side of C_int's MiM unit so that the margin lands near 1.5. The side never goes below 2 um, the smallest MiM unit that the mim_array primitive draws. C_int is split into two anti-parallel halves across OUTP and OUTN. Its unit is 2.79 by 2.79 um, and in the run at commit 6483a54 it is about half of C_eff (34.6 of 67.5 fF at tt). The rest is the devices at the outputs and the 10 fF that the runs place on each output in place of the track-and-hold.

Reset switch
~~~~~~~~~~~~

The reset switch is a transmission gate of an NMOS of 2/0.15 um and a PMOS of 13.5/0.15 um, each in 2 fingers, with half-size dummies on each output. The loop widens the PMOS by 1.3 times whenever the residue at the worst corner is over 0.8 of its 2.5 mV budget, and it never narrows it. The 13.5 um date from the loop's first run at commit 3e7945f (8.0, then 10.4, then 13.5 um), on the earlier design with its larger C_eff. R_on is taken from the netlist of the reset_switch primitive at these sizes, through the R_on run of nepcorr.analysis.switch: a DC sweep of the closed switch and its dummies with both ends at VCM and the n-well at 1.8 V, at the corner's process and temperature.

The residue at 7.50 ns is taken from a run of the cell's own clear. The window's end value is leaked until the next clear, and the cell starts from that difference across its outputs, RST rising over 50 ps as in the benches. The run is made once from each sign of the difference, and half their difference is the part of the clear that the held value drives. Its value 0.975 ns after the middle of RST's edge, plus one fine step of trim current through R_on, is the residue. In the run at commit 6483a54 it was worst at ss_cold, 0.081 mV, of which the clear left 0.057 mV of 250 mV. The other corners left 0.020 to 0.032 mV.

A second clear from 20 mV gives the clear's time constant, which the report prints beside R_on·C_eff. It was 0.094 ns at ss_cold against R_on·C_eff of 0.100 ns (R_on 1366 ohm), and 0.94 to 0.97 times R_on·C_eff at every corner. From the held value the clear is slower at first. A run of the same clear at ss_cold from 250 mV read 0.124 ns between 1/e and 1/e³ of its start, 1.24 times R_on·C_eff, for a cause not yet separated. The switch alone is not it, because its resistance falls with the voltage across it (1337 ohm at 20 mV and 1101 ohm at 250 mV across it, at ss_cold, in an operating point of the reset_switch primitive at the sized widths). At ss_cold, R_on·C_eff alone would leave 0.015 mV of the 250 mV, a quarter of what the cell leaves. The pulse bench's residue on the schematic, at commit 9b8a02b, was 0.99 to 1.84 times this figure at four corners and 2.09 times at ss_cold, where the bench adds a part that is even in the held value (design review, finding K4).

Trim DAC
~~~~~~~~

The trim DAC has 10 bits, split into a coarse DAC of 4 bits and a fine DAC of 6 bits, both built from one unit finger of 3/1 um.

- The coarse DAC holds 15 unit fingers (1, 2, 4 and 8 for TRIM6 to TRIM9) at VDACC. Its master is 4 unit fingers, fed from IBIAS by MNDACC.
- The fine DAC holds 63 unit fingers (1 to 32 for TRIM0 to TRIM5) at VDACF. Its master is 4 unit fingers, fed by one unit finger at VDACC through an NMOS mirror of 14:1, whose diode is 14 separate devices (MNFINE0 to MNFINE13) of the slave's own size, 0.42/2 um (MNDACF).
- Each bit has one PMOS steering pair of 0.42/0.15 um into the loads' drains (YP and YN) and one inverter for its complement.

A fine finger therefore nominally carries 1/56 of a coarse one, and the 63 fine fingers cover a coarse step with room. In the run at commit 6483a54 the fine range was 1.20 (ff_cold) to 1.32 (ss_hot) times a coarse step. The diode is repeated as separate devices because the kit's ss and ff corners follow a device's total width. In the earlier 12:1 design, a diode of 5.04 um total width (tried as 12 fingers of 0.42 um) divided by 13.9 at ss_cold and by 9.3 at ff_cold, while twelve separate devices of 0.42 um divided by 12 at every corner to within the VDS difference of the two sides. The DAC's device area is 277 um², under the plan's 300 um² (the plan, section Offset).

The loop sets the coarse current so that the DAC's range is 5 Pelgrom sigma of the difference current at the worst corner, unless the fine code step would then pass 0.92 of its 2.5 mV budget. In this run the range set the current. The narrowest range was ±15.7 uA at ss_cold, against a largest Pelgrom sigma of 3.22 uA at ff_cold, and the fine code step was 1.21 mV (ss_cold) to 1.98 mV (ff_hot).

Two figures describe one code, and they differ. The LSB used for ``trim_ua`` is the mean slope over the whole range, (difference current at code 1023 less that at code 0) / (2·1023), and was 15.3 to 19.7 nA. The code step of the budget is the fine step, one fine finger, which is larger (18.2 to 25.9 nA) because the fine range passes a coarse step. For the same reason the difference current steps back at each coarse carry. The least code-to-code step in the json (``dac_min_code_step_na``) is negative at every corner, -265 nA at ss_cold to -472 nA at ff_hot.

The coarse unit target in the ``sizing pass`` line (1559 nA) is the current for which the coarse master was sized from the tt tables. The DAC run measured a coarse step of 966 to 1255 nA (1121 nA at tt). Because the loop rescales that target from the measured range and code step, the gap between the two does not affect the result.

The sizing loop
~~~~~~~~~~~~~~~

Each pass sizes the cell from the tt tables with the current options, runs every corner without mismatch, and moves the options once.

- The tail's finger count is set for I_T of 1.4 mA at tt. The bleed slave's scale is set for a bleed of half the tail less 125 uA, plus the fast loop's sink at balance (``fast_sink_ratio`` times 25 uA), so that the quad keeps 125 uA a side when the sinks are at balance.
- C_int is rescaled when the worst leaky peak gives a margin outside 1.4 to 1.7.
- ``fast_sink_ratio`` is multiplied by 0.94 when the largest overshoot of the 5 uA common-mode step is over 30%, and by 1.05 when the smallest is under 15% and the largest is under 25%.
- The reset switch's PMOS widens by 1.3 times when the worst residue is over 0.8 of its budget.
- The coarse current is rescaled for a range of 5 Pelgrom sigma at the worst corner, limited by 0.92 of the code step budget, when that moves it by more than 5%.

The loop stops when no option moves, or after 7 passes. A final pass then runs the same design with 30 mismatch seeds at each corner.

The loop starts from the options with which the last converged run ended, so a run that changes nothing confirms them in one pass. ``make sizing`` at commit 6483a54 did so and printed these lines.

::

   sizing pass 1: C_int side 2.79 um, switch PMOS 13.5 um, coarse unit target 1559 nA
   final pass with 30 mismatch seeds at each corner

Its json's ``history`` holds the options of that pass and the leaky peak that it gave at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - option or figure
     - pass 1
   * - C_int side (um)
     - 2.79
   * - switch PMOS (um)
     - 13.5
   * - coarse unit target (nA)
     - 1559
   * - tail fingers
     - 61
   * - bleed slave scale
     - 1.024
   * - ``fast_sink_ratio``
     - 2.639
   * - leaky peak at tt (mV)
     - 220.3
   * - leaky peak at ss_cold (mV)
     - 255.4
   * - leaky peak at ss_hot (mV)
     - 154.1
   * - leaky peak at ff_cold (mV)
     - 327.1
   * - leaky peak at ff_hot (mV)
     - 187.5

Nothing moved after that pass. I_T at tt was 1406 uA, which keeps 61 fingers, and the bleed met its target. The worst margin was 1.54 at ss_hot, inside 1.4 to 1.7. The overshoot lay between 0.16 (ff_cold) and 0.28 (ss_cold). The worst residue was 0.081 mV. Five Pelgrom sigma at ff_cold (16.1 uA) lay within 5% of the narrowest range (15.7 uA at ss_cold). The final pass gave the same leaky peaks, because the seeds do not enter them.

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

- The noise of one window counts the drain thermal noise of each output's load and its two quad devices, 4kT·γ·gm with γ = 1, integrated over the window with the leak. The cascodes, the CMFB and the DAC are not counted. The fast CMFB loop's sinks enter at the quad sources, so their noise reaches the outputs as common mode.
- The Pelgrom estimate of the difference current counts the quad devices, the loads and the trim DAC only, with the kit's VT mismatch term. The 30 seeds simulate every device with the kit's own mismatch models, and they give the sigma behind the DAC-range budget and the untrimmed end value.
- The kit's 1.8 V FET models have their mulu0 and deltox lines commented out, so neither the corners nor the mismatch seeds carry a mobility or oxide-thickness offset of that kind.
- K is taken from a transient with both outputs held at the corner's own common mode. The outputs do not move in that run, so the fast loop's sinks stay at their operating point, and the leaky peak rests on C_eff and tau_o from the AC runs.
- Each output carries 10 fF in place of the track-and-hold, as in the benches.

Open points
-----------

The quad current varies a great deal with mismatch. Over the 30 seeds of the run at commit 6483a54 its sigma was 23.87 to 28.35 uA a side, on a mean of 116.7 to 128.5 uA. The sizing does not split this spread by device. It takes in the mismatch of the tail and bleed mirrors and of the fast CMFB loop, which moves the quad current to hold the outputs' common mode. The spread moves K, and the peak follows the quad current. The leaky peak and its margin are computed without mismatch only, so how far the peak at ss_hot moves over the seeds is still open.

The mean difference current over the 30 seeds was -0.58 to -0.76 uA, negative at every corner. The trim absorbs it, but the sizing does not say where it comes from.

The DAC's code-to-current map steps back at each coarse carry, by design. A code sweep of the drawn DAC will therefore not be monotonic across a coarse carry, and the trim search must allow for two codes that give nearly the same current.

The pulse bench checks the leaky peak on the schematic drawn from this run. In ``signoff run`` at commit 9b8a02b its ``peak_mv`` was 1.2 to 2.0% under the leaky peak at every corner (151.8 mV against 154.1 mV at ss_hot, 217.6 mV against 220.3 mV at tt), and ``tests/test_pulse_figures.py`` holds the two within 10% at tt and ss_hot. The design review, section Pulse bench on the schematic, gives the bench's figures at every corner.

Corner tables
-------------

These are the five tables exactly as ``make sizing`` printed them at commit 6483a54, with the pulse line and the trim DAC line that came before them. The common-mode step's waveform, which the command printed after them, is given under `Common-mode step`_.

::

   pulse: tau_m 0.468 ns, half-power band 1.053 to 2.460 GHz, 89.7% of the energy within 1 to 3 GHz, integral 1.738e-12 V2s at 144 mV p-p
   trim DAC: coarse 4 bits of unit fingers at VDACC, fine 6 bits of unit fingers at VDACF, one PMOS steering pair and an inverter for each bit, unit finger 3/1 um, device area 277 um2

tt
~~

::

   | quantity                                     | value |
   | -------------------------------------------- | --- |
   | tau_m                                        | 0.468 ns |
   | tail current I_T                             | 1406 uA |
   | I_T at RF CM -50 / +50 mV                    | 1385 / 1422 uA |
   | bleed current, each side                     | 644 uA |
   | fast CMFB sink, each side                    | 60.2 uA |
   | quad current, each side                      | 119.1 uA |
   | quad current at RF CM -50 / +50 mV           | 117.9 / 120.1 uA |
   | quad current over seeds, mean / sigma        | 124.7 / 25.96 uA |
   | tail node                                    | 0.269 V |
   | quad source node                             | 0.588 V |
   | output common mode                           | 1.194 V |
   | bias node IBIAS                              | 0.749 V (749 mV from a rail) |
   | bias node PBLEED                             | 0.476 V (476 mV from a rail) |
   | bias node G                                  | 0.612 V (612 mV from a rail) |
   | bias node VCASP                              | 0.394 V (394 mV from a rail) |
   | bias node VCASN                              | 1.663 V (137 mV from a rail) |
   | bias node VBCM                               | 0.856 V (856 mV from a rail) |
   | bias node VDACC                              | 0.731 V (731 mV from a rail) |
   | bias node VDACF                              | 0.963 V (837 mV from a rail) |
   | bias node NFINE                              | 0.584 V (584 mV from a rail) |
   | bias node CMA                                | 0.681 V (681 mV from a rail) |
   | bias node CF                                 | 0.938 V (862 mV from a rail) |
   | bias node NF                                 | 0.906 V (894 mV from a rail) |
   | least VDS - VDSAT, tail                      | 142 mV (MTAIL) |
   | least VDS - VDSAT, quad source               | 171 mV (MRFP) |
   | least VDS - VDSAT, quad                      | 104 mV (MQ2) |
   | least VDS - VDSAT, output                    | 168 mV (MCPN) |
   | least VDS - VDSAT, loads                     | 90 mV (MLN) |
   | least VDS - VDSAT, trim DAC                  | 89 mV (MDAC9) |
   | least VDS - VDSAT, any                       | 89 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV      | 88 mV (MDAC9) / 89 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV     | 1.230 / 1.166 V |
   | C_int (corner's MiM)                         | 34.6 fF |
   | C_eff                                        | 67.5 fF (67.1 fF without the DAC) |
   | g_o, quad and NMOS cascode                   | 1.00 uS |
   | g_o, load and PMOS cascode                   | 0.79 uS |
   | g_o, trim DAC through the PMOS cascode       | 0.04 uS |
   | g_o, reset switch (open)                     | 0.00 uS |
   | g_o, sum                                     | 1.83 uS |
   | g_o, each output (AC)                        | 1.81 uS (1.74 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023                | 74.6 / 74.7 / 74.6 ns |
   | DAC at a load drain                          | 1.789 uS, 11.71 fF |
   | DAC share of g_o / of C_eff                  | 3.9% / 0.70% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers            | 17.24 / 24.46 mA/V2 (outputs held at 1.194 V) |
   | K, DC of the cell / DC transfers / tables    | 26.67 / 46.29 / 36.20 mA/V2 |
   | V_ideal                                      | 221.8 mV |
   | leaky peak, margin over 100 mV               | 220.3 mV, 2.20 |
   | held fraction at 6.25 ns                     | 0.974 |
   | R_on, R_on C_eff                             | 659 ohm, 0.045 ns |
   | clear time constant from 20 mV (cell run)    | 0.043 ns |
   | held value at the clear, left after 0.975 ns | 213.9 mV, 0.0147 mV |
   | residue at 7.50 ns                           | 0.030 mV |
   | DAC unit (LSB), fine step, coarse step       | 17.7, 22.5, 1121 nA |
   | DAC fine range over a coarse step            | 1.26 |
   | DAC range                                    | -18.1 to 18.1 uA |
   | code step (fine) / LSB step                  | 1.61 / 1.27 mV |
   | trimmed residual (0.6 code step)             | 0.97 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)         | 2.82 uA (1.97, 2.00, 0.21) |
   | sigma dI, 30 seeds (mean)                    | 2.35 uA (-0.68 uA) |
   | untrimmed end value at 3 sigma               | 277 mV |
   | DAC range in sigma                           | 7.7 |
   | range used at 4.5 sigma                      | 0.58 |
   | noise of one window                          | 3.46 mV rms |
   | CMFB, 5 uA step: shift, overshoot            | 17.6 mV, 0.23 |
   | supply                                       | 1.828 mA (bleed sources 1337 uA, loads 220 uA, bias branches 77 uA, CMFB 119 uA, trim DAC 24 uA, IBIAS 50 uA) |
   | budgets                                      | all close at this corner |

ss_cold
~~~~~~~

::

   | quantity                                     | value |
   | -------------------------------------------- | --- |
   | tau_m                                        | 0.468 ns |
   | tail current I_T                             | 1392 uA |
   | I_T at RF CM -50 / +50 mV                    | 1365 / 1411 uA |
   | bleed current, each side                     | 634 uA |
   | fast CMFB sink, each side                    | 51.1 uA |
   | quad current, each side                      | 113.0 uA |
   | quad current at RF CM -50 / +50 mV           | 111.3 / 114.4 uA |
   | quad current over seeds, mean / sigma        | 116.7 / 28.35 uA |
   | tail node                                    | 0.222 V |
   | quad source node                             | 0.545 V |
   | output common mode                           | 1.202 V |
   | bias node IBIAS                              | 0.797 V (797 mV from a rail) |
   | bias node PBLEED                             | 0.378 V (378 mV from a rail) |
   | bias node G                                  | 0.503 V (503 mV from a rail) |
   | bias node VCASP                              | 0.307 V (307 mV from a rail) |
   | bias node VCASN                              | 1.667 V (133 mV from a rail) |
   | bias node VBCM                               | 0.898 V (898 mV from a rail) |
   | bias node VDACC                              | 0.625 V (625 mV from a rail) |
   | bias node VDACF                              | 0.812 V (812 mV from a rail) |
   | bias node NFINE                              | 0.649 V (649 mV from a rail) |
   | bias node CMA                                | 0.565 V (565 mV from a rail) |
   | bias node CF                                 | 0.752 V (752 mV from a rail) |
   | bias node NF                                 | 0.953 V (847 mV from a rail) |
   | least VDS - VDSAT, tail                      | 121 mV (MTAIL) |
   | least VDS - VDSAT, quad source               | 198 mV (MRFP) |
   | least VDS - VDSAT, quad                      | 128 mV (MQ2) |
   | least VDS - VDSAT, output                    | 215 mV (MCPN) |
   | least VDS - VDSAT, loads                     | 78 mV (MLN) |
   | least VDS - VDSAT, trim DAC                  | 67 mV (MDAC9) |
   | least VDS - VDSAT, any                       | 67 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV      | 67 mV (MDAC9) / 67 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV     | 1.244 / 1.172 V |
   | C_int (corner's MiM)                         | 41.1 fF |
   | C_eff                                        | 73.5 fF (73.1 fF without the DAC) |
   | g_o, quad and NMOS cascode                   | 0.71 uS |
   | g_o, load and PMOS cascode                   | 0.73 uS |
   | g_o, trim DAC through the PMOS cascode       | 0.05 uS |
   | g_o, reset switch (open)                     | 0.00 uS |
   | g_o, sum                                     | 1.49 uS |
   | g_o, each output (AC)                        | 1.46 uS (1.40 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023                | 100.3 / 100.5 / 100.3 ns |
   | DAC at a load drain                          | 2.354 uS, 13.83 fF |
   | DAC share of g_o / of C_eff                  | 4.6% / 0.56% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers            | 21.73 / 29.49 mA/V2 (outputs held at 1.202 V) |
   | K, DC of the cell / DC transfers / tables    | 36.58 / 56.75 / 47.89 mA/V2 |
   | V_ideal                                      | 256.8 mV |
   | leaky peak, margin over 100 mV               | 255.4 mV, 2.55 |
   | held fraction at 6.25 ns                     | 0.981 |
   | R_on, R_on C_eff                             | 1366 ohm, 0.100 ns |
   | clear time constant from 20 mV (cell run)    | 0.094 ns |
   | held value at the clear, left after 0.975 ns | 249.9 mV, 0.0565 mV |
   | residue at 7.50 ns                           | 0.081 mV |
   | DAC unit (LSB), fine step, coarse step       | 15.3, 18.2, 966 nA |
   | DAC fine range over a coarse step            | 1.21 |
   | DAC range                                    | -15.7 to 15.7 uA |
   | code step (fine) / LSB step                  | 1.21 / 1.01 mV |
   | trimmed residual (0.6 code step)             | 0.72 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)         | 3.11 uA (2.20, 2.19, 0.23) |
   | sigma dI, 30 seeds (mean)                    | 2.58 uA (-0.58 uA) |
   | untrimmed end value at 3 sigma               | 276 mV |
   | DAC range in sigma                           | 6.1 |
   | range used at 4.5 sigma                      | 0.74 |
   | noise of one window                          | 2.97 mV rms |
   | CMFB, 5 uA step: shift, overshoot            | 16.0 mV, 0.28 |
   | supply                                       | 1.786 mA (bleed sources 1317 uA, loads 210 uA, bias branches 76 uA, CMFB 113 uA, trim DAC 21 uA, IBIAS 50 uA) |
   | budgets                                      | all close at this corner |

ss_hot
~~~~~~

::

   | quantity                                     | value |
   | -------------------------------------------- | --- |
   | tau_m                                        | 0.468 ns |
   | tail current I_T                             | 1413 uA |
   | I_T at RF CM -50 / +50 mV                    | 1386 / 1432 uA |
   | bleed current, each side                     | 652 uA |
   | fast CMFB sink, each side                    | 65.2 uA |
   | quad current, each side                      | 119.5 uA |
   | quad current at RF CM -50 / +50 mV           | 117.6 / 120.8 uA |
   | quad current over seeds, mean / sigma        | 123.4 / 23.87 uA |
   | tail node                                    | 0.254 V |
   | quad source node                             | 0.594 V |
   | output common mode                           | 1.199 V |
   | bias node IBIAS                              | 0.745 V (745 mV from a rail) |
   | bias node PBLEED                             | 0.524 V (524 mV from a rail) |
   | bias node G                                  | 0.678 V (678 mV from a rail) |
   | bias node VCASP                              | 0.427 V (427 mV from a rail) |
   | bias node VCASN                              | 1.651 V (149 mV from a rail) |
   | bias node VBCM                               | 0.899 V (899 mV from a rail) |
   | bias node VDACC                              | 0.812 V (812 mV from a rail) |
   | bias node VDACF                              | 1.071 V (729 mV from a rail) |
   | bias node NFINE                              | 0.569 V (569 mV from a rail) |
   | bias node CMA                                | 0.753 V (753 mV from a rail) |
   | bias node CF                                 | 0.964 V (836 mV from a rail) |
   | bias node NF                                 | 0.944 V (856 mV from a rail) |
   | least VDS - VDSAT, tail                      | 100 mV (MTAIL) |
   | least VDS - VDSAT, quad source               | 167 mV (MRFP) |
   | least VDS - VDSAT, quad                      | 75 mV (MQ2) |
   | least VDS - VDSAT, output                    | 112 mV (MCPN) |
   | least VDS - VDSAT, loads                     | 102 mV (MLN) |
   | least VDS - VDSAT, trim DAC                  | 97 mV (MDAC9) |
   | least VDS - VDSAT, any                       | 75 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV      | 62 mV (MTAIL) / 74 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV     | 1.247 / 1.166 V |
   | C_int (corner's MiM)                         | 41.1 fF |
   | C_eff                                        | 75.8 fF (75.3 fF without the DAC) |
   | g_o, quad and NMOS cascode                   | 1.21 uS |
   | g_o, load and PMOS cascode                   | 0.83 uS |
   | g_o, trim DAC through the PMOS cascode       | 0.04 uS |
   | g_o, reset switch (open)                     | 0.00 uS |
   | g_o, sum                                     | 2.08 uS |
   | g_o, each output (AC)                        | 2.06 uS (1.99 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023                | 73.4 / 73.5 / 73.4 ns |
   | DAC at a load drain                          | 1.442 uS, 10.72 fF |
   | DAC share of g_o / of C_eff                  | 3.3% / 0.71% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers            | 13.54 / 20.33 mA/V2 (outputs held at 1.199 V) |
   | K, DC of the cell / DC transfers / tables    | 21.62 / 38.02 / 27.06 mA/V2 |
   | V_ideal                                      | 155.2 mV |
   | leaky peak, margin over 100 mV               | 154.1 mV, 1.54 |
   | held fraction at 6.25 ns                     | 0.974 |
   | R_on, R_on C_eff                             | 678 ohm, 0.051 ns |
   | clear time constant from 20 mV (cell run)    | 0.049 ns |
   | held value at the clear, left after 0.975 ns | 149.6 mV, 0.0172 mV |
   | residue at 7.50 ns                           | 0.032 mV |
   | DAC unit (LSB), fine step, coarse step       | 16.9, 22.0, 1059 nA |
   | DAC fine range over a coarse step            | 1.32 |
   | DAC range                                    | -17.3 to 17.3 uA |
   | code step (fine) / LSB step                  | 1.40 / 1.08 mV |
   | trimmed residual (0.6 code step)             | 0.84 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)         | 2.52 uA (1.74, 1.81, 0.18) |
   | sigma dI, 30 seeds (mean)                    | 2.11 uA (-0.67 uA) |
   | untrimmed end value at 3 sigma               | 223 mV |
   | DAC range in sigma                           | 8.2 |
   | range used at 4.5 sigma                      | 0.55 |
   | noise of one window                          | 3.17 mV rms |
   | CMFB, 5 uA step: shift, overshoot            | 18.0 mV, 0.26 |
   | supply                                       | 1.845 mA (bleed sources 1354 uA, loads 222 uA, bias branches 76 uA, CMFB 120 uA, trim DAC 23 uA, IBIAS 50 uA) |
   | budgets                                      | all close at this corner |

ff_cold
~~~~~~~

::

   | quantity                                     | value |
   | -------------------------------------------- | --- |
   | tau_m                                        | 0.468 ns |
   | tail current I_T                             | 1392 uA |
   | I_T at RF CM -50 / +50 mV                    | 1376 / 1406 uA |
   | bleed current, each side                     | 631 uA |
   | fast CMFB sink, each side                    | 50.7 uA |
   | quad current, each side                      | 115.8 uA |
   | quad current at RF CM -50 / +50 mV           | 115.0 / 116.6 uA |
   | quad current over seeds, mean / sigma        | 122.2 / 28.34 uA |
   | tail node                                    | 0.303 V |
   | quad source node                             | 0.573 V |
   | output common mode                           | 1.192 V |
   | bias node IBIAS                              | 0.761 V (761 mV from a rail) |
   | bias node PBLEED                             | 0.422 V (422 mV from a rail) |
   | bias node G                                  | 0.536 V (536 mV from a rail) |
   | bias node VCASP                              | 0.356 V (356 mV from a rail) |
   | bias node VCASN                              | 1.678 V (122 mV from a rail) |
   | bias node VBCM                               | 0.832 V (832 mV from a rail) |
   | bias node VDACC                              | 0.640 V (640 mV from a rail) |
   | bias node VDACF                              | 0.828 V (828 mV from a rail) |
   | bias node NFINE                              | 0.609 V (609 mV from a rail) |
   | bias node CMA                                | 0.598 V (598 mV from a rail) |
   | bias node CF                                 | 0.902 V (898 mV from a rail) |
   | bias node NF                                 | 0.867 V (867 mV from a rail) |
   | least VDS - VDSAT, tail                      | 205 mV (MTAIL) |
   | least VDS - VDSAT, quad source               | 170 mV (MRFP) |
   | least VDS - VDSAT, quad                      | 138 mV (MQ2) |
   | least VDS - VDSAT, output                    | 232 mV (MCPN) |
   | least VDS - VDSAT, loads                     | 78 mV (MLN) |
   | least VDS - VDSAT, trim DAC                  | 75 mV (MDAC9) |
   | least VDS - VDSAT, any                       | 75 mV (MDAC9) |
   | least VDS - VDSAT at RF CM -50 / +50 mV      | 74 mV (MDAC9) / 75 mV (MDAC9) |
   | output common mode at RF CM -50 / +50 mV     | 1.220 / 1.167 V |
   | C_int (corner's MiM)                         | 28.8 fF |
   | C_eff                                        | 60.3 fF (59.9 fF without the DAC) |
   | g_o, quad and NMOS cascode                   | 0.84 uS |
   | g_o, load and PMOS cascode                   | 0.83 uS |
   | g_o, trim DAC through the PMOS cascode       | 0.05 uS |
   | g_o, reset switch (open)                     | 0.00 uS |
   | g_o, sum                                     | 1.72 uS |
   | g_o, each output (AC)                        | 1.70 uS (1.62 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023                | 70.8 / 70.9 / 70.8 ns |
   | DAC at a load drain                          | 2.560 uS, 13.95 fF |
   | DAC share of g_o / of C_eff                  | 5.0% / 0.71% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers            | 22.85 / 31.79 mA/V2 (outputs held at 1.192 V) |
   | K, DC of the cell / DC transfers / tables    | 33.69 / 62.59 / 56.08 mA/V2 |
   | V_ideal                                      | 329.4 mV |
   | leaky peak, margin over 100 mV               | 327.1 mV, 3.27 |
   | held fraction at 6.25 ns                     | 0.973 |
   | R_on, R_on C_eff                             | 711 ohm, 0.043 ns |
   | clear time constant from 20 mV (cell run)    | 0.041 ns |
   | held value at the clear, left after 0.975 ns | 317.0 mV, 0.0143 mV |
   | residue at 7.50 ns                           | 0.031 mV |
   | DAC unit (LSB), fine step, coarse step       | 18.4, 22.9, 1184 nA |
   | DAC fine range over a coarse step            | 1.20 |
   | DAC range                                    | -18.8 to 18.8 uA |
   | code step (fine) / LSB step                  | 1.83 / 1.47 mV |
   | trimmed residual (0.6 code step)             | 1.10 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)         | 3.22 uA (2.28, 2.26, 0.26) |
   | sigma dI, 30 seeds (mean)                    | 2.67 uA (-0.72 uA) |
   | untrimmed end value at 3 sigma               | 349 mV |
   | DAC range in sigma                           | 7.0 |
   | range used at 4.5 sigma                      | 0.64 |
   | noise of one window                          | 3.65 mV rms |
   | CMFB, 5 uA step: shift, overshoot            | 18.2 mV, 0.16 |
   | supply                                       | 1.794 mA (bleed sources 1311 uA, loads 213 uA, bias branches 77 uA, CMFB 118 uA, trim DAC 25 uA, IBIAS 50 uA) |
   | budgets                                      | all close at this corner |

ff_hot
~~~~~~

::

   | quantity                                     | value |
   | -------------------------------------------- | --- |
   | tau_m                                        | 0.468 ns |
   | tail current I_T                             | 1412 uA |
   | I_T at RF CM -50 / +50 mV                    | 1395 / 1427 uA |
   | bleed current, each side                     | 652 uA |
   | fast CMFB sink, each side                    | 69.5 uA |
   | quad current, each side                      | 123.4 uA |
   | quad current at RF CM -50 / +50 mV           | 122.5 / 124.2 uA |
   | quad current over seeds, mean / sigma        | 128.5 / 24.31 uA |
   | tail node                                    | 0.305 V |
   | quad source node                             | 0.622 V |
   | output common mode                           | 1.196 V |
   | bias node IBIAS                              | 0.708 V (708 mV from a rail) |
   | bias node PBLEED                             | 0.572 V (572 mV from a rail) |
   | bias node G                                  | 0.713 V (713 mV from a rail) |
   | bias node VCASP                              | 0.481 V (481 mV from a rail) |
   | bias node VCASN                              | 1.664 V (136 mV from a rail) |
   | bias node VBCM                               | 0.816 V (816 mV from a rail) |
   | bias node VDACC                              | 0.826 V (826 mV from a rail) |
   | bias node VDACF                              | 1.088 V (712 mV from a rail) |
   | bias node NFINE                              | 0.524 V (524 mV from a rail) |
   | bias node CMA                                | 0.787 V (787 mV from a rail) |
   | bias node CF                                 | 1.111 V (689 mV from a rail) |
   | bias node NF                                 | 0.873 V (873 mV from a rail) |
   | least VDS - VDSAT, tail                      | 157 mV (MTAIL) |
   | least VDS - VDSAT, quad source               | 147 mV (MRFP) |
   | least VDS - VDSAT, quad                      | 86 mV (MQ2) |
   | least VDS - VDSAT, output                    | 124 mV (MCPN) |
   | least VDS - VDSAT, loads                     | 99 mV (MLN) |
   | least VDS - VDSAT, trim DAC                  | 108 mV (MDAC9) |
   | least VDS - VDSAT, any                       | 86 mV (MQ2) |
   | least VDS - VDSAT at RF CM -50 / +50 mV      | 87 mV (MQ2) / 86 mV (MQ2) |
   | output common mode at RF CM -50 / +50 mV     | 1.229 / 1.170 V |
   | C_int (corner's MiM)                         | 28.8 fF |
   | C_eff                                        | 62.3 fF (61.8 fF without the DAC) |
   | g_o, quad and NMOS cascode                   | 1.33 uS |
   | g_o, load and PMOS cascode                   | 0.93 uS |
   | g_o, trim DAC through the PMOS cascode       | 0.05 uS |
   | g_o, reset switch (open)                     | 0.00 uS |
   | g_o, sum                                     | 2.31 uS |
   | g_o, each output (AC)                        | 2.29 uS (2.21 uS without the DAC) |
   | tau_o at codes 0 / 512 / 1023                | 54.4 / 54.5 / 54.4 ns |
   | DAC at a load drain                          | 1.549 uS, 10.53 fF |
   | DAC share of g_o / of C_eff                  | 3.5% / 0.86% (budgets 10% / 3%) |
   | K, pulse transient / DC transfers            | 13.57 / 20.77 mA/V2 (outputs held at 1.196 V) |
   | K, DC of the cell / DC transfers / tables    | 19.01 / 38.77 / 29.21 mA/V2 |
   | V_ideal                                      | 189.2 mV |
   | leaky peak, margin over 100 mV               | 187.5 mV, 1.87 |
   | held fraction at 6.25 ns                     | 0.965 |
   | R_on, R_on C_eff                             | 460 ohm, 0.029 ns |
   | clear time constant from 20 mV (cell run)    | 0.027 ns |
   | held value at the clear, left after 0.975 ns | 180.1 mV, 0.0084 mV |
   | residue at 7.50 ns                           | 0.020 mV |
   | DAC unit (LSB), fine step, coarse step       | 19.7, 25.9, 1255 nA |
   | DAC fine range over a coarse step            | 1.28 |
   | DAC range                                    | -20.2 to 20.2 uA |
   | code step (fine) / LSB step                  | 1.98 / 1.51 mV |
   | trimmed residual (0.6 code step)             | 1.19 mV |
   | sigma dI, Pelgrom (quad, loads, DAC)         | 2.63 uA (1.82, 1.89, 0.21) |
   | sigma dI, 30 seeds (mean)                    | 2.19 uA (-0.76 uA) |
   | untrimmed end value at 3 sigma               | 281 mV |
   | DAC range in sigma                           | 9.2 |
   | range used at 4.5 sigma                      | 0.49 |
   | noise of one window                          | 3.90 mV rms |
   | CMFB, 5 uA step: shift, overshoot            | 19.1 mV, 0.18 |
   | supply                                       | 1.865 mA (bleed sources 1355 uA, loads 227 uA, bias branches 78 uA, CMFB 129 uA, trim DAC 27 uA, IBIAS 50 uA) |
   | budgets                                      | all close at this corner |

Against the study core
----------------------

The plan's operating point was measured on a study core with an ideal tail, bleeds, CMFB and DAC and ideal cascode biases (the plan, section Operating point). The table below holds every quantity for which the run of ``make sizing`` at commit 6483a54 differs from the study by more than 15%, as ranges over the corners. The differences are worked from the run's json.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 10 34

   * - quantity
     - study core
     - sized (6483a54)
     - difference
     - reason
   * - K for the pulse
     - 14.1 (tt), 17.7 (ss_cold), 10.5 (ss_hot), 19.6 (ff_cold), 12.0 (ff_hot) mA/V²
     - 17.24, 21.73, 13.54, 22.85, 13.57 mA/V² (transient)
     - +13 to +29%
     - The quad runs at gm/ID 15 and is twice as wide as the study's.
   * - C_eff
     - 60 to 64 fF
     - 60.3 to 75.8 fF
     - +1 to +18%
     - Besides C_int, C_eff holds 31.5 to 34.7 fF of the devices at the outputs and the 10 fF loads, and the cascodes are wider than the study's.
   * - C_int
     - 40 fF (30 fF in the probe after the design review, finding V1)
     - 28.8 to 41.1 fF
     - -28 to +3% against 40 fF
     - The loop sets C_int for a peak margin near 1.5 at the worst corner, and the kit's MiM corners move it by -17 to +19% from tt.
   * - g_o, each output
     - 2.2 to 4.4 uS
     - 1.46 to 2.29 uS
     - -34 to -48%
     - The DAC adds 0.07 to 0.08 uS, where the study's PMOS DAC added about 1.5 uS (the plan, section The correlator), and the cascodes are wider.
   * - tau_o
     - 28 to 57 ns
     - 54.4 to 100.3 ns (least of the three codes)
     - +76 to +94%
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
     - 33.92/0.5 um
     - -43%
     - gm/ID 8 with a VSD target of 0.335 V.
   * - least VDS - VDSAT of the loads
     - 66 mV at ss 85 C
     - 78 mV (ss_cold and ff_cold)
     - +18%
     - gm/ID 8 with a VSD target of 0.335 V. At ss_hot the loads keep 102 mV.
   * - PMOS cascodes
     - 20/0.3 um
     - 69.8/0.3 um
     - +249%
     - gm/ID 12, in saturation with the RF common mode 50 mV low.
   * - reset switch PMOS
     - 8/0.15 um (the plan, section Reset)
     - 13.5/0.15 um
     - +69%
     - Widened by the loop on the earlier design, whose larger C_eff put the residue at ss_cold over 0.8 of its budget. The loop does not narrow it.
   * - sigma of the difference current
     - 3.5 to 4.2 uA (the plan, section Offset)
     - 2.11 to 2.67 uA over 30 seeds
     - -36 to -40%
     - Not split by the sizing. The quad devices have 2.1 times the study's gate area.
   * - untrimmed end value at 3 sigma
     - 378 to 506 mV (the plan, section Offset)
     - 223 to 349 mV
     - -31 to -41%
     - Smaller sigma.
   * - DAC LSB and range
     - 25 nA, ±25.6 uA, 5.7 sigma at the worst corner (the plan, section Offset)
     - 15.3 to 19.7 nA, ±15.7 to ±20.2 uA, 6.1 to 9.2 sigma of the seeds
     - LSB and range -21 to -39%
     - The loop sets the range at 5 Pelgrom sigma at the worst corner, and the Pelgrom sigma exceeds the seeds' sigma.
   * - code step
     - 1.8 to 2.0 mV (the plan, section Offset)
     - 1.21 to 1.98 mV (fine step)
     - -1 to -33%
     - A smaller fine step (18.2 to 25.9 nA), and at the ss corners a larger C_eff.
   * - noise of one window
     - about 3 mV rms (the plan, section Offset)
     - 2.97 to 3.90 mV rms
     - -1 to +30%
     - Not split against the study. The sizing counts the drain noise of the loads and the quad devices only (see `Known limits of the models`_).
   * - supply
     - 1.4 mA of tail current, with the CMFB, the bias branches and the DAC's reference on top
     - 1.786 to 1.865 mA in all
     - +28 to +33% against the tail alone
     - The sized figure counts every branch and IBIAS, and the bleeds also supply the fast CMFB loop's sinks.

I_T, the bleed and quad currents, the held fraction at the end of the window (0.965 to 0.981) and the leaky peak (220.3 mV at tt and 154.1 mV at ss_hot, against 199 and 143 mV) lie within 15% of the study. The LO common mode moved from 1.50 to 1.40 V, as the plan foresaw.

Budgets
-------

Every budget closes at every corner in the run of ``make sizing`` at commit 6483a54. No table holds a ``DOES NOT CLOSE`` line, and each ends with ``all close at this corner``. The table gives each budget's worst figure in that run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 16

   * - budget
     - limit
     - worst figure
     - corner
   * - leaky peak, margin over 100 mV
     - at least 1.4
     - 1.54 (154.1 mV)
     - ss_hot
   * - tau_o at codes 0, 512 and 1023
     - at least 20 ns
     - 54.4 ns
     - ff_hot
   * - least VDS - VDSAT
     - at least 50 mV
     - 67 mV (MDAC9)
     - ss_cold
   * - least VDS - VDSAT at RF CM -50 / +50 mV
     - at least 50 mV
     - 62 mV (MTAIL, RF CM -50 mV)
     - ss_hot
   * - bias node from a rail
     - at least 100 mV
     - 122 mV (VCASN)
     - ff_cold
   * - DAC range in sigma of the seeds
     - at least 5
     - 6.1
     - ss_cold
   * - code step (fine)
     - at most 2.5 mV
     - 1.98 mV
     - ff_hot
   * - residue at 7.50 ns
     - at most 2.5 mV
     - 0.040 mV
     - ss_cold
   * - supply
     - at most 3 mA
     - 1.865 mA
     - ff_hot
   * - overshoot of the 5 uA common-mode step
     - at most 0.30
     - 0.28
     - ss_cold
   * - overshoot of the 5 uA common-mode step
     - at least 0.15
     - 0.16
     - ff_cold
   * - DAC device area
     - at most 300 um²
     - 277 um²
     - every corner
   * - DAC share of g_o
     - at most 10%
     - 5.0%
     - ff_cold
   * - DAC share of C_eff
     - at most 3%
     - 0.86%
     - ff_hot

The lines nearest their limits are the following.

- The common-mode step's overshoot is 0.28 at ss_cold, against 0.30, and 0.16 at ff_cold, against 0.15.
- The least VDS - VDSAT with the RF common mode moved is 62 mV (MTAIL at ss_hot, RF CM -50 mV), against 50 mV.
- The least VDS - VDSAT at the nominal RF common mode is 67 mV (MDAC9 at ss_cold).
- The DAC's device area is 277 of 300 um².
- VCASN lies 122 mV from VDD at ff_cold, against 100 mV.
- The code step at ff_hot and ff_cold (1.98 and 1.83 mV) uses three quarters or more of its 2.5 mV.
