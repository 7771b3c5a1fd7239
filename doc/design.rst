madpas_dac2c design
===================

Switches
--------

Each top plate has three switches. A lone NMOS pulls it to vss and also does the
reset, a lone PMOS charges it to vref, and a transmission gate between top_a and top_b
shares the charge in phi_b. The NMOS gates swing between 0 and vdd. The gates of the
vref PMOS and of the share PMOS are driven below ground by a capacitively coupled
shifter, because a plain transmission gate cannot pass 0.75 to 1.0 V at ss_cold
(finding B2 of the design review of the madpas plan). Every switch PMOS has its n-well
on vref, so its gate-to-body voltage is vref minus the negative gate level and stays
within 1.98 V.

In the first cell every switch was drawn at the smallest size the rules allow, ten
fingers of 0.43 um at L = 0.15 um. Even at that size the vss NMOS settles far faster
than it needs to. The vref and share switches are brought to their speed by the depth
of their gate drive, which is set by the coupling capacitor Cg. The study below chose
the first cell's sizes on the schematic. That cell missed settling at ss_cold after
extraction, and section Switch redesign after extraction gives the sizes drawn now and
their figures from the extracted cell.

Coupled shifter
~~~~~~~~~~~~~~~

There is one shifter for the share switch and one for each vref switch. Its output
node G is the gate of the switch PMOS.

======  ==============================================  ====================
Device  Connections                                     Size
======  ==============================================  ====================
Cg      X to G                                          see the size table
Ch      Y to H                                          2 x 2 um
Mg      source vref, drain G, gate H, n-well vref       0.42 / 0.15 um
Mh      source vref, drain H, gate G, n-well vref       0.42 / 0.15 um
======  ==============================================  ====================

X and Y are the outputs of two small inverters on vdd. While X is high, Y has been low,
so H sits below ground and Mg holds G at vref, and the switch is off. When X falls, G
drops by k vdd, where k = Cg / (Cg + load on G), and the switch turns on. Mh is then on
and holds H at vref. When X rises again, G returns to vref with the charge it left
with. Mg and Mh only refresh G and H. The negative nodes G and H touch only PMOS gates,
p+ diffusions inside the vref n-well and MIM plates, never an n+ junction in the
substrate.

We changed one thing in the proposed circuit. Y is not the inverse of X but the
inverse of the opposite phase (Y = not phi_a for the share shifter, Y = not phi_b for
both vref shifters), so Y rises one dead time before X falls and falls one dead time
after X rises. If Y lags X, Mg is still on while G goes down and drains the charge of
Cg into vref. With Y = not X arriving 0.2 ns late, the share PMOS gate at ss_cold ends
at -0.28 V instead of -0.40 V and t_phase / tau of the share gate falls from 11.2 to
6.6 (see the alternatives below). The price is that the Y inverters of the vref shifters toggle in
every clock, which costs 0.08 uW at ss_cold.

A few things matter in layout:

- The bottom plates (met3) of Cg and Ch face the inverters, so their own parasitic
  loads X and Y and not G and H.
- The share NMOS and PMOS are each drawn as two mirrored halves of five fingers, so
  both plates see six diffusion regions of each device. The decks model them so.
- The switch PMOS devices and Mg, Mh sit in an n-well tied to vref, apart from the
  vdd n-well of the inverters.
- Cg sets the gate level and with it the settling of the vref and share switches
  (about one unit of t_phase / tau per 25 mV of gate level at ss_cold). Extra wiring
  load on G lowers k, so G should be routed short.
- A finger width of exactly 0.42 um is legal, but ngspice 45 finds no model bin for a
  10-finger device of W = 4.2 um because W / nf rounds just below the bin edge. Single
  0.42 um fingers simulate, so the inverters and Mg, Mh keep 0.42 um.

Chosen sizes
~~~~~~~~~~~~

==============================  ==================================================
Parameter                       Value
==============================  ==================================================
share_n_w, share_n_nf           0.43 um, 10 (L = 0.15 um)
share_p_w, share_p_nf           0.43 um, 10 (L = 0.15 um)
vref_p_w, vref_p_nf             0.43 um, 10 (L = 0.15 um)
vss_n_w, vss_n_nf               0.43 um, 10 (L = 0.15 um)
Cg of the share shifter         cap_mim_m3_1, 3.25 x 3.25 um
Cg of each vref shifter         cap_mim_m3_1, 4.2 x 4.2 um
Ch of every shifter             cap_mim_m3_1, 2 x 2 um
Mg, Mh                          pfet_01v8, 0.42 / 0.15 um, one finger
Driver inverters                nfet_01v8 0.42 / 0.15 um, pfet_01v8 0.84 / 0.15 um
==============================  ==================================================

These are the first cell's sizes, and the tables of this section describe that cell.
The study's decks now take their sizes from params/sky130.toml through
study/sky130/sizes.spice, which study/sky130/sizes.py writes (``make -C study/sky130
sizes``), so a rerun describes the drawn sizes on the study's own simple drive. The
tables below have not been redrawn from such a rerun. The NMOS gates of the
share and vss switches are driven by inverters of the driver size.

How the figures were made
~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this section comes from ``make -C study/sky130``. It runs the decks in
study/sky130 at the four locked corners, one ngspice thread per run and each run in
its own folder under build/study/sky130 with seed 1, and writes every table to
build/study/sky130/tables.rst. A full run takes under a minute on three cores.

The models are those of libs.tech/combined/sky130.lib.spice. The transistors come
from section tt, ss or ff. That library pairs its passive corners with typical
transistors only (sections hh and ll), so for high or low passives we load the process
section and replace its resistor and capacitor cards by those of hh or ll. signoff
builds its corners the same way.

=======  =======  ====  ====  ==================
Corner   Process  vdd   Temp  Passives
=======  =======  ====  ====  ==================
tt       tt       1.80  27    typical
ss       ss       1.62  125   high (cards of hh)
ss_cold  ss       1.62  -40   high (cards of hh)
ff       ff       1.98  -40   low (cards of ll)
=======  =======  ====  ====  ==================

Plate load
~~~~~~~~~~

The plate capacitance is 1.2 pF at typical passives, scaled by the ratio that the
cap_mim_m3_1 model gives for one 7 um unit at the corner. The model moves both the
area coefficient and the edge term, so the unit grows by 14.5 % at high passives and
shrinks by 13.3 % at low passives. The switches' own load on a plate comes from an AC
run on the vss NMOS, the vref PMOS and one side of the share gate, all off, at plate
voltages of 0, 0.5 and 1.0 V. The largest of the three is used, and wiring adds 20 fF.

.. table:: Plate capacitance (``make -C study/sky130``)

   =======  ==============  ======  =============  ===========  ==============
   Corner   7 um unit (fF)  C (pF)  Switches (fF)  Wiring (fF)  C + Cload (pF)
   =======  ==============  ======  =============  ===========  ==============
   tt       102.25          1.200   24.5           20           1.245
   ss       117.05          1.374   28.8           20           1.423
   ss_cold  117.05          1.374   26.0           20           1.420
   ff       88.60           1.040   21.2           20           1.081
   =======  ==============  ======  =============  ===========  ==============

On-resistance
~~~~~~~~~~~~~

Each switch sits between mid + 0.5 mV and mid - 0.5 mV while mid is swept from 0 to
vref in 5 mV steps, and Ron is 1 mV over the current. The 1 / 2 um gates of rows (i)
to (iii) are single fingers. Row (i) has its PMOS n-well on vdd as a conventional gate
would, and every other PMOS has it on vref. Rows (iii) and (iv) use the gate level that
the chosen shifter holds at the end of its phase at that corner (the worst over all
clocks of the transient), listed in the second table. Row (i) reproduces the dead
zone of finding B2.

.. table:: Peak on-resistance and where it peaks (``make -C study/sky130``)

   ===========================================  ====================  ====================  ====================  ====================
   Switch                                       tt                    ss                    ss_cold               ff
   ===========================================  ====================  ====================  ====================  ====================
   (i) 1 / 2 um gate, gates 0 / vdd             12.4 kOhm at 0.960 V  15.4 kOhm at 0.815 V  1.03 MOhm at 0.870 V  3.7 kOhm at 1.000 V
   (ii) 1 / 2 um gate, PMOS gate at -0.9 V      1.61 kOhm at 0.980 V  2.01 kOhm at 0.810 V  2.25 kOhm at 0.715 V  1.08 kOhm at 1.000 V
   (iii) 1 / 2 um gate, PMOS gate from shifter  2.24 kOhm at 0.945 V  3.58 kOhm at 0.775 V  9.23 kOhm at 0.700 V  1.27 kOhm at 1.000 V
   Chosen share gate, shifter                   1.09 kOhm at 0.985 V  1.68 kOhm at 0.840 V  3.16 kOhm at 0.725 V  619 Ohm at 1.000 V
   Chosen share gate, gates 0 / vdd             2.7 kOhm at 0.970 V   3.74 kOhm at 0.840 V  72.2 kOhm at 0.815 V  1.2 kOhm at 1.000 V
   (iv) vref PMOS, shifter                      916 kOhm at 0.000 V   681 kOhm at 0.000 V   17.6 GOhm at 0.010 V  767 kOhm at 0.000 V
   (v) vss NMOS                                 28.8 kOhm at 1.000 V  547 kOhm at 1.000 V   259 MOhm at 1.000 V   1.95 kOhm at 1.000 V
   ===========================================  ====================  ====================  ====================  ====================

.. table:: PMOS gate level used in rows (iii) and (iv), in V (``make -C study/sky130``)

   =======  ======  ======  =======  ======
   Shifter  tt      ss      ss_cold  ff
   =======  ======  ======  =======  ======
   share    -0.486  -0.369  -0.402   -0.581
   vref     -0.571  -0.436  -0.459   -0.691
   =======  ======  ======  =======  ======

The peaks of rows (iv) and (v) are never reached in operation, because one end of
these switches always sits on its own rail. Their settling is set by the small-signal
resistance at that rail. The largest chord resistance (rail-to-plate voltage over the
current, with the plate at the far rail) shows how much slower the first part of a
full-scale step is.

.. table:: vref and vss switches from their own rail (``make -C study/sky130``)

   =============================  =========  =========  =========  =========
   Figure                         tt         ss         ss_cold    ff
   =============================  =========  =========  =========  =========
   vref PMOS at vref              1.04 kOhm  1.34 kOhm  1.42 kOhm  828 Ohm
   vref PMOS chord, plate at 0 V  2.13 kOhm  2.79 kOhm  4.05 kOhm  1.58 kOhm
   vss NMOS at 0 V                225 Ohm    374 Ohm    238 Ohm    155 Ohm
   vss NMOS chord, plate at vref  584 Ohm    992 Ohm    799 Ohm    385 Ohm
   =============================  =========  =========  =========  =========

Settling
~~~~~~~~

We take tau = R_share (C + Cload) / 2 for the share phase and tau = R_charge (C + Cload)
for the charge phase, with the peak Ron of the share gate and the Ron of the vref and
vss switches at their rail. The transient runs both plates with every switch, shifter
and inverter at 20 MHz, with ideal phases of 23 ns at half swing and 2 ns between
them. Its code pattern gives a full-scale vss step (both plates from vref to 0 in the
reset), a full-scale charge step (top_a from 0 to vref), a full-scale share step (1 V
apart, ending at 0.5 V) and a share step that ends at 0.75 V, next to the peak of the
share gate's Ron. The time constant is fitted between 10 % and 0.1 % of each step.

.. table:: t_phase / tau at 23 ns (``make -C study/sky130``)

   ===============================  ======  =====  =======  ======
   Switch and source                tt      ss     ss_cold  ff
   ===============================  ======  =====  =======  ======
   Share gate, DC, peak Ron         33.91   19.28  10.24    68.80
   Share gate, transient to 0.75 V  61.58   22.07  11.24    151.31
   Share gate, transient to 0.5 V   103.84  44.50  44.50    208.91
   vref PMOS, DC, Ron at vref       17.76   12.09  11.40    25.68
   vref PMOS, transient 0 to vref   17.54   11.93  11.20    25.46
   vss NMOS, DC, Ron at 0 V         81.97   43.20  68.00    137.37
   vss NMOS, transient 1 V to 0     80.74   42.71  66.38    136.14
   ===============================  ======  =====  =======  ======

The share gate and the vref PMOS lie between 9.5 and 12 at ss_cold, which is the
worst corner for both. The vss NMOS does not. At its smallest legal size its
t_phase / tau at ss_cold is 68 (66 from the transient), because its gate sees the
full vdd and it works from ground. A longer channel would slow it but would add gate
charge, so we keep the smallest device and leave this switch above the window.

The residual is read just before the switch opens. For a share step it is half of
top_a - top_b, as the settle bench reads it. The last row is the drift of the held
plate (at 0 V) while the other plate is charged to vref.

.. table:: Residual at the end of the phase, in LSB of 0.977 mV (``make -C study/sky130``)

   =============================  =======  =======  =======  =======
   Step                           tt       ss       ss_cold  ff
   =============================  =======  =======  =======  =======
   vss, 1 V to 0                  < 0.001  0.002    < 0.001  < 0.001
   charge, 0 to vref              < 0.001  0.020    0.045    < 0.001
   share, 1 V apart, to 0.5 V     < 0.001  < 0.001  < 0.001  < 0.001
   share, 0.5 V apart, to 0.75 V  < 0.001  < 0.001  0.003    < 0.001
   held plate, other one charged  0.005    0.112    0.002    0.005
   =============================  =======  =======  =======  =======

Shifters
~~~~~~~~

The shifter figures come from the same transient. The off level is G just before X
falls, the lowest level is its minimum in the first 3 ns of the phase, and k is that
drop over the drop of X. The level at the end of the phase is the worst over all
clocks of the run. G creeps up during the phase because the gate charge of the switch
PMOS changes as the plates settle. H during refresh is its level in the opposite
phase, so the gate drive of Mg is vref minus that level.

.. table:: Coupled shifters with the chosen sizes (``make -C study/sky130``)

   ===============================  ======  ======  =======  ======
   Shifter and figure               tt      ss      ss_cold  ff
   ===============================  ======  ======  =======  ======
   Share, G off level (V)           1.013   1.010   1.008    1.016
   Share, G lowest (V)              -0.582  -0.455  -0.459   -0.695
   Share, G at end of phase (V)     -0.486  -0.369  -0.402   -0.581
   Share, k                         0.833   0.852   0.871    0.807
   Share, H during refresh (V)      -0.646  -0.500  -0.514   -0.781
   Share, G fall, 90 to 10 % (ns)   0.06    0.09    0.06     0.05
   Share, G restore, to 10 mV (ns)  0.15    0.20    0.21     0.13
   vref, G off level (V)            1.008   1.007   1.005    1.010
   vref, G lowest (V)               -0.598  -0.459  -0.476   -0.723
   vref, G at end of phase (V)      -0.571  -0.436  -0.459   -0.691
   vref, k                          0.887   0.900   0.913    0.869
   vref, H during refresh (V)       -0.647  -0.500  -0.514   -0.782
   vref, G fall, 90 to 10 % (ns)    0.06    0.09    0.06     0.05
   vref, G restore, to 10 mV (ns)   0.16    0.21    0.22     0.14
   ===============================  ======  ======  =======  ======

The run records ``|Vgs|``, ``|Vgd|`` and ``|Vgb|`` of all 30 transistors from 100 ns on. The
settled figure takes the samples from 2 ns after each phase edge to 1 ns before the
next one. It is reached by the inverters and by the NMOS switches, whose gates swing
the full vdd. The table's figures are rounded to 1 mV, but the limit is held on the
unrounded figure. A single run of cell.sp at ff (seed 1) reads 1.9804 V on the share
NMOS (xshare.xn), 0.4 mV over 1.98 V, which the earlier check rounded to 1.980 V and
passed. The study now stops on it, and the row stays listed in
``madpas:study:switches_sky130``. Mg, Mh and the
switch PMOS devices, which see the negative level, stay at 1.79 V or below. The figure
at any time includes the overshoot of the inverter outputs at the edges of the ideal
input sources, which briefly reaches 2.023 V at ff.

.. table:: Largest gate-oxide voltage, in V (``make -C study/sky130``)

   ==========================================  =========  ==============  ==============  =========
   Figure                                      tt         ss              ss_cold         ff
   ==========================================  =========  ==============  ==============  =========
   Largest, settled                            1.800      1.621           1.621           1.980
   Device                                      xshare.xn  xgate_share.xn  xgate_share.xn  xshare.xn
   Largest on Mg, Mh and switch PMOS, settled  1.649      1.502           1.516           1.785
   Largest at any time                         1.850      1.678           1.698           2.023
   ==========================================  =========  ==============  ==============  =========

Power is averaged over eight clocks (400 ns) in which the share shifter switches in
every clock and each vref shifter in two of the eight. The plates' own draw from vref
is listed for comparison.

.. table:: Average power, in uW (``make -C study/sky130``)

   ===========================  ====  ====  =======  ====
   Supply                       tt    ss    ss_cold  ff
   ===========================  ====  ====  =======  ====
   Share shifter (vdd)          0.39  0.34  0.30     0.46
   vref shifter of top_a (vdd)  0.20  0.18  0.16     0.23
   vref shifter of top_b (vdd)  0.20  0.18  0.16     0.23
   Three shifters (vdd)         0.78  0.69  0.61     0.92
   NMOS gate inverters (vdd)    0.65  0.54  0.50     0.80
   Shifter latches (vref)       0.00  0.00  0.00     0.00
   Plates (vref)                7.27  8.30  8.28     6.33
   ===========================  ====  ====  =======  ====

Alternatives
~~~~~~~~~~~~

We ran the same transient with seven other drives of the same switches:

- Cg of 6 x 6 um on every shifter (k about 0.95), to see what a deeper gate level buys.
- Cg of 2.5 x 2.5 um on every shifter, to see how fast the margin goes.
- Y = not X, as first proposed, with the two inverters switching together.
- Y = not X with Y 0.2 ns late, as one more gate delay in the Y path would make it.
- An ideal source holding the PMOS gates at -0.9 V while on (reference only).
- Plain gates, with the PMOS gates driven between vdd and 0 by an inverter.
- The chosen circuits with one finger per share device, which is the
  share_tenth_width fault.

Where a step did not reach 0.1 % within the phase, the ratio is ln(step / residual)
instead of the fit. This applies to Y = not X late and to the tenth at ss and ss_cold
in the share table, and to Cg 2.5 x 2.5 um at ss_cold and to the plain gates in the
charge table. With plain gates the vref PMOS never charges its plate, so the share
steps of that run do not start from the intended levels and are left out. Its share
gate gives 0.45 at ss_cold from the DC Ron (72.2 kOhm peak).

.. table:: Share step to 0.75 V, t_phase / tau and residual in LSB (``make -C study/sky130``)

   ======================  ==============  ==============  ==============  ===============
   Drive                   tt              ss              ss_cold         ff
   ======================  ==============  ==============  ==============  ===============
   Chosen                  61.58, < 0.001  22.07, < 0.001  11.24, 0.003    151.31, < 0.001
   Cg 6 x 6 um             68.78, < 0.001  26.22, < 0.001  16.60, < 0.001  160.48, < 0.001
   Cg 2.5 x 2.5 um         55.75, < 0.001  18.91, < 0.001  7.35, 0.104     143.13, < 0.001
   Y = not X               60.87, < 0.001  22.07, < 0.001  11.29, 0.002    151.31, < 0.001
   Y = not X, 0.2 ns late  49.96, < 0.001  17.31, < 0.001  6.56, 0.362     126.12, < 0.001
   Ideal -0.9 V            75.66, < 0.001  34.84, < 0.001  28.63, < 0.001  165.50, < 0.001
   Share gate at a tenth   6.97, 0.247     2.52, 20.332    1.75, 43.839    17.89, < 0.001
   ======================  ==============  ==============  ==============  ===============

.. table:: Charge step, t_phase / tau and residual in LSB (``make -C study/sky130``)

   ======================  ==============  ============  ==============  ==============
   Drive                   tt              ss            ss_cold         ff
   ======================  ==============  ============  ==============  ==============
   Chosen                  17.54, < 0.001  11.93, 0.020  11.20, 0.045    25.46, < 0.001
   Cg 6 x 6 um             19.05, < 0.001  12.95, 0.011  12.43, 0.012    27.58, < 0.001
   Cg 2.5 x 2.5 um         12.82, 0.007    9.12, 0.274   5.94, 2.699     17.95, < 0.001
   Y = not X               17.59, < 0.001  11.98, 0.020  11.24, 0.044    25.34, < 0.001
   Y = not X, 0.2 ns late  15.05, < 0.001  10.66, 0.062  9.90, 0.213     21.44, < 0.001
   Ideal -0.9 V            21.62, < 0.001  16.45, 0.005  16.97, < 0.001  28.63, < 0.001
   Share gate at a tenth   17.59, < 0.001  12.01, 0.013  11.22, 0.043    25.46, < 0.001
   Plain gates             3.48, 31.776    4.19, 15.551  0.33, 737.993   3.00, 51.449
   ======================  ==============  ============  ==============  ==============

.. table:: PMOS gate at the end of the phase, share / vref, in V (``make -C study/sky130``)

   ======================  ===============  ===============  ===============  ===============
   Drive                   tt               ss               ss_cold          ff
   ======================  ===============  ===============  ===============  ===============
   Chosen                  -0.486 / -0.571  -0.369 / -0.436  -0.402 / -0.459  -0.581 / -0.691
   Cg 6 x 6 um             -0.687 / -0.676  -0.529 / -0.520  -0.542 / -0.533  -0.835 / -0.824
   Cg 2.5 x 2.5 um         -0.347 / -0.307  -0.256 / -0.220  -0.305 / -0.270  -0.409 / -0.364
   Y = not X               -0.487 / -0.573  -0.372 / -0.438  -0.404 / -0.460  -0.577 / -0.690
   Y = not X, 0.2 ns late  -0.234 / -0.426  -0.209 / -0.335  -0.277 / -0.385  -0.209 / -0.501
   Ideal -0.9 V            -0.900 / -0.900  -0.900 / -0.900  -0.900 / -0.900  -0.900 / -0.900
   Share gate at a tenth   -0.704 / -0.571  -0.544 / -0.436  -0.553 / -0.459  -0.857 / -0.691
   ======================  ===============  ===============  ===============  ===============

.. table:: Largest settled gate-oxide voltage (V) and shifter power from vdd (uW) (``make -C study/sky130``)

   ======================  ============  ============  ============  ============
   Drive                   tt            ss            ss_cold       ff
   ======================  ============  ============  ============  ============
   Chosen                  1.800, 0.78   1.621, 0.69   1.621, 0.61   1.980, 0.92
   Cg 6 x 6 um             1.800, 0.83   1.621, 0.72   1.620, 0.64   1.981, 0.99
   Cg 2.5 x 2.5 um         1.800, 0.73   1.621, 0.65   1.621, 0.58   1.980, 0.85
   Y = not X               1.800, 0.70   1.621, 0.61   1.621, 0.53   1.980, 0.85
   Y = not X, 0.2 ns late  1.800, 1.11   1.621, 0.84   1.621, 0.71   1.980, 1.45
   Ideal -0.9 V            1.900, ideal  1.900, ideal  1.900, ideal  1.981, ideal
   Share gate at a tenth   1.803, 0.63   1.622, 0.56   1.622, 0.50   1.984, 0.75
   Plain gates             1.804, 0.41   1.623, 0.34   1.623, 0.31   1.984, 0.50
   ======================  ============  ============  ============  ============

The deeper drive (Cg 6 x 6 um) settles faster than the window allows at ss_cold
(16.6 for the share gate, 12.4 for the vref PMOS), and the shallower one misses the
lower edge by far. Between them the share gate moves by about one unit of
t_phase / tau per 25 mV of gate level. Y = not X works as well as the chosen timing
when both inverters switch together and costs 0.08 uW less, but 0.2 ns of lag in Y
takes the share gate out of the window, which is why we keep Y on the opposite phase.
The tenth-width share gate fails settling at tt, ss and ss_cold and passes at ff
(17.9), so the fault is caught at three of the four corners. At ff the alternatives
with a deeper or an ideal gate drive, the plain gates and the tenth read 1 to 4 mV
above vdd, from plate undershoot at the switch edges.

Open points
~~~~~~~~~~~

The vss NMOS stays above the window at every corner (68 at ss_cold) at its smallest
legal size.

At ss (125 C) the off switches leak. With one plate at vref and the held plate at
0 V, the vref PMOS of the held plate lets in 4.7 nA and the share gate 4.2 nA, so the
held plate drifts by 0.15 LSB in 23 ns by these DC figures and by 0.11 LSB in the
transient. The other three corners stay below 0.01 LSB. We did not try longer
channels, since L = 0.15 um was fixed for this study. The settle and delta benches at
ss will show whether this matters.

.. table:: Leakage into a held plate, other plate at the opposite rail (``make -C study/sky130``)

   ==========================  =======  =====  =======  =======
   Held plate and figure       tt       ss     ss_cold  ff
   ==========================  =======  =====  =======  =======
   0 V, vref PMOS (nA)         0.0564   4.72   < 0.01   < 0.01
   0 V, share gate (nA)        0.0507   4.18   < 0.01   < 0.01
   0 V, drift in 23 ns (LSB)   0.002    0.147  < 0.001  < 0.001
   vref, vss NMOS (nA)         < 0.01   0.326  < 0.01   < 0.01
   vref, share gate (nA)       0.0507   4.18   < 0.01   < 0.01
   vref, drift in 23 ns (LSB)  < 0.001  0.075  < 0.001  < 0.001
   ==========================  =======  =====  =======  =======

The settled gate-oxide figure is close to vdd on every NMOS driven to vdd, which no
circuit of the cell avoids, and at ff the share NMOS settles 0.4 mV above it
(1.9804 V), over the 1.98 V limit. Excursions further above it last only for the
inverter edges.

Switch redesign after extraction
--------------------------------

The first cell was sized on its schematic and missed the settle row at ss_cold after
extraction by a factor of 65 (16.1 LSB, CI run of commit 8e2a84e), while its THD read
-48 to -71 dB against -75 dB. This section covers the cause, the redrawn switch block
and its drive, and the study of the level-dependent charge that sets THD. Every figure
here comes from the extracted cell, either from a full build (layout, extraction and
benches) or from an edited copy of an extracted netlist, and says which. The full
builds are ``make layout netlist checks`` followed by the benches on
build/extracted/madpas_dac2c.spice at each corner, and the final one is the ``make`` run
of the committed cell.

Cause of the ss_cold miss
~~~~~~~~~~~~~~~~~~~~~~~~~

The negative gate levels of the vref and share PMOS come from the coupled shifters,
k vdd below vref with k = Cg / (Cg + load on G). Extraction about doubled the load on
each G node (the switch gate, the keeper and 5.8 to 6.2 fF of wiring against the
3.25 um and 4.2 um coupling capacitors), so k fell. The first cell's extracted netlist,
rerun at ss_cold through the settle bench as it is now, brings the share gate only to
-0.26 V and the vref gates to -0.44 and -0.38 V. Six share steps do not fall below
10 mV within their phase, so ratio_share reads 0, and ratio_vref is 8.2 (error_lsb
16.07 LSB). The plate
wiring (50 fF) costs only about 2 % of tau. The extracted logic also starts every
phase later than the schematic does, so the share switch was on for 22.8 ns of the
25 ns half period in the same rerun.

The redrawn block
~~~~~~~~~~~~~~~~~

The circuit is the one of section Switches, with four changes.

- Cg is 9 x 9 um for the share shifter and 8 x 8 um for each vref shifter, so k stays
  near 0.96 with the extracted load. Unrelated met3 must keep 1.34 um from a MIM
  (capm.11), so the switch rows now sit 5.6 um higher, above the share shifter, and the
  vref shifters moved outward. The switch block's ring grew from 42.0 x 15.8 um to
  54.6 x 21.8 um and the cell from 88.0 x 88.7 um to 88.0 x 99.3 um (8751 um2, row
  at most 10000 um2).
- The inverters that drive the coupling capacitors (X and Y of every shifter, and the
  NAND2 that makes X of the vref shifters) are 1.26 / 2.52 um, three times the first
  cell's, so the gate levels arrive within the phase.
- The share switch is ten fingers of 0.5 um of each type and the vref PMOS ten fingers
  of 0.7 um. The delay cells of the clock generator have L = 1.2 um instead of 2.2 um,
  which shortens the dead time. The share NMOS gate is now driven from b1 and the vss
  NMOS gates from a1, one stage earlier, so that they fall before the shifter inputs
  rise at the end of their phase.
- The load dummy on top_a is a MIM of 1.075 x 1.075 um (3.0 fF) instead of an nfet
  gate. The following stage's nfet gate on out moves from 1.6 to 4.1 fF between 0 and
  1 V at tt, and a second such gate on top_a only doubled that curvature in every share
  (attempts below). A linear dummy matches its mean, so delta holds.

.. figure:: switch_block_sky130.png

   The redrawn switch block (``make picture``, KLayout). The share shifter's Cg sits on
   the axis under the switch rows and the vref shifters' Cg outside them; the small MIM
   left of the side A switches is the load dummy on top_a.

.. table:: Chosen sizes of the redrawn block (params/sky130.toml)

   ==============================  ==================================================
   Parameter                       Value
   ==============================  ==================================================
   share_n, share_p                10 fingers of 0.5 um, L = 0.15 um
   vref_p                          10 fingers of 0.7 um, L = 0.15 um
   vss_n                           10 fingers of 0.43 um, L = 0.15 um
   Cg of the share shifter         cap_mim_m3_1, 9 x 9 um
   Cg of each vref shifter         cap_mim_m3_1, 8 x 8 um
   Ch of every shifter             cap_mim_m3_1, 2 x 2 um
   Mg, Mh                          pfet_01v8, 0.42 / 0.15 um, one finger
   Drivers and the X NAND2         nfet_01v8 1.26 / 0.15 um, pfet_01v8 2.52 / 0.15 um
   Delay cells                     nfet_01v8 and pfet_01v8 0.42 / 1.2 um
   Load dummy on top_a             cap_mim_m3_1, 1.075 x 1.075 um
   ==============================  ==================================================

Settling from the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench's post now prints t_phase / tau of each switch class from the
extracted cell. tau is the worst, over every step of the bench, of the slope of
ln|residual| fitted where the residual lies between 10 mV and 30 uV (top_a - out for
a share, the plate against its rail for a charge). t_phase is the median time in a
phase that the switch's gate is on (sn above vdd / 2, ga below vref - 0.5 V, gz_a above
vdd / 2). These figures replace the switch study's, whose tables above were made for
the first cell with 20 fF of assumed plate wiring.

A step that ends its phase still above 30 uV cannot reach a ratio of 14, because it
fell by fewer than ln(step / 30 uV) time constants (11.1 for a 2 V step). Such a step
sets the class's ratio to 0 and is counted in slow_<class>. A step that crosses the
whole fit range between two samples is given (t2 - t1) / ln(10 mV / 30 uV) as its tau,
which can only overstate the tau of an exponential through both points. On the
redrawn cell every slow figure is 0, and the two fastest share steps at ff are bounded
at 0.069 ns, under the fitted 0.211 ns, so ratio_share stays 114.8 (the settle post
rerun on the runs of the build of commit f61b612). After signoff, ``make`` holds
ratio_share, ratio_vref and ratio_vss at 14 or more at every corner
(``python3 -m madpas.benches.ratio check``). The cell meets the rule, so no pending row
covers a miss, and a miss fails ``make``.

The settle deck saves the switch gates and each shifter's keeper node for the
gate-oxide figures. The extracted cell is flat and names a keeper node after its
shifter instance (xsa_h), while the schematic keeps the shifters as subcircuits, so
ngspice calls the same node xsa.h. The deck saves both names, and ngspice skips those
the netlist lacks. The post takes the names from the wave and checks them against the
cells that signoff gave the run, which hold the shifter instances only for a schematic
run. A wave holding neither set, or a mix of both, fails. At tt, ``signoff sim
signoff/dac2c_sky130.toml settle --schematic --corner tt -j 1`` gives error_lsb
0.0055 LSB, ratio_share 3.4, ratio_vref 30.1, ratio_vss 72.9 and oxide_v 2.68 V,
against 0.0090 LSB, 47.0, 30.9, 81.4 and 1.97 V on the extracted cell. The schematic's
ratio_share and oxide_v were not traced, and a schematic run is not a sign-off.

.. table:: Settling figures of the final cell (settle bench after extraction, fresh-clone CI run of commit 94af8ab)

   ===========================  ========  ========  ========  ========
   Figure                       tt        ss        ss_cold   ff
   ===========================  ========  ========  ========  ========
   error_lsb (row 0.25 LSB)     0.0090    0.0085    0.0012    0.0061
   settle_ns                    3.10      5.89      6.01      1.91
   ratio_share                  47.0      26.8      16.7      114.8
   ratio_vref                   30.9      20.2      18.3      45.5
   ratio_vss                    81.4      37.8      62.2      144.7
   t_phase of the share (ns)    23.88     23.28     23.29     24.19
   share gate gs, lowest (V)                        -0.57     -0.90
   ===========================  ========  ========  ========  ========

Every switch reaches 14 at every corner, the share switch with the least margin
(16.7 at ss_cold). The gate levels are the lowest after the first word in runs of the
same netlist through the settle bench. The tenth-width share switch misses the row at
ss_cold by 36.6 LSB in the same ``make`` run, so share_tenth_width is caught.

Attempts on the level-dependent charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt is judged by the thd bench's share map: thd_carried_db is the output as
it stands after the share switch opens, thd_reading_db the channel charge at the
reading instant. The probes (P) are edits of an extracted netlist run through the thd
bench (madpas/benches/thd.py driven with that netlist at each corner), the attempts (A)
are full builds.

.. table:: Attempts, thd_db at tt / ss_cold / ff in dB (carried and reading parts at tt)

   =====  ==================================================  =======================  ===============
   Run    What changed                                        thd_db                   carried, reading
   =====  ==================================================  =======================  ===============
   first  first cell (CI run of commit e4963a9)               -65.5 / -48.4 / -62.8    -69.0, -73.6
   P1     first cell's netlist, Cg 9 x 9 um, drivers x4       -68.5 / -68.3 / -66.8    -69.0, -88.5
   P1d    P1 with a linear 3 fF dummy on top_a                -72.8 / -72.5 / -70.5    -72.9, -84.9
   P4     Cg 8 x 8 um, drivers x3, vref 0.7 um, share
          PMOS 0.6 um, linear dummy                           -69.7 / -67.7 / --       -71.4, -77.8
   P5     as P4 with Cg 9 x 9 um and share PMOS 0.43 um       -72.0 / -72.0 / -69.9    -72.5, -88.7
   A1     drawn: Cg 9 / 8 um, drivers 1.26 / 2.52 um,
          vref 0.7 um, nfet gate dummy                        -67.9 / -67.8 / -65.9    -68.3, -83.4
   A2     A1 with the MIM dummy                               -71.8 / -71.6 / -69.5    -71.9, -83.4
   A3     A2 with share PMOS 0.48 um                          -71.3 / -70.5 / -69.4    -72.0, -82.6
   final  share 0.5 um, delay L 1.2 um, sn from b1, vss
          gates from a1 (``make``)                            -71.8 / -70.6 / -70.0    -72.4, -82.2
   =====  ==================================================  =======================  ===============

P4 was not run at ff. At ss the final cell reads -72.0 dB. A1, A2, A3 and the final
cell are the three recorded attempts on the drawn cell; A1 to A3 were run with
``python3 -m madpas.benches.thd`` on each build's extracted netlist, the final cell by
signoff in ``make``.

What the attempts show:

- A deeper gate drive helps both rows. With Cg of 9 x 9 um the share PMOS stays well
  on down to 0 V, so the channel charge at the reading instant follows the level almost
  linearly, and thd_reading_db at tt went from -73.6 to -88.5 dB (P1).
- The nfet gate dummy on top_a was the largest in-cell term. Swapping it for a linear
  capacitor gained about 4 dB at every corner (P1 to P1d, A1 to A2).
- Wider share fingers cost THD through the reading instant. At tt thd_reading_db went
  from -84.9 dB in P1d to -77.8 dB with the share PMOS at 0.6 um in P4, and thd_db at
  ss_cold from -72.5 to -67.7 dB, so the share switch was widened only as far as settling
  needs (0.5 um, the final run).
- The remaining figure is set by two things that the swap cannot shape. Copies of the
  A2 netlist were run with the plate coupling Cc removed, with a linear 3 fF on out in
  place of the following stage's nfet gate, and with both. At ff they read -71.0,
  -74.8 and -80.5 dB against -69.5 dB, at tt -73.3 and -76.3 dB against -71.8 dB. The
  gate of the following stage is part of the bench's load, so the cell alone cannot
  reach the row at ff while that load stays, and Cc (0.58 fF) costs the rest.

Share switch finger count
~~~~~~~~~~~~~~~~~~~~~~~~~

Earlier one-off extractions of the switch block alone put Cc at 0.19, 0.37 and 0.62 fF
for 2, 6 and 10 share fingers, but those switches were of other total widths. At the
drawn total width (5 um per device type, L = 0.15 um) we built and extracted the whole
cell with 2, 4, 6 and 10 fingers, each in a copy of the tree with only share_n and
share_p changed, and ran ``make KIT=sky130 netlist checks benches`` (Cc and delta from
the extracted check), ``signoff sim signoff/dac2c_sky130.toml settle thd -j 2`` and
``signoff run signoff/dac2c_sky130.toml --only drc,lvs``. Fingers wider than 0.75 um
needed a copy of layout/sky130/switch.tcl that moves the rows above a wide finger up
and adds a p-tap beside each half of the wide share NMOS (without it Magic reported
four LU.2 errors at two fingers). At ten fingers that copy draws the same GDS as the
committed script, and it is not committed. The ten-finger row is the build of commit
f61b612. Every count keeps nf / 2 fingers on each side of the mirror axis.

.. table:: Share switch finger count at 5 um total width (loads on out as the benches had them at commit f61b612)

   ==  ======  =======  =======  =================================  ========================  ==================  ========  ====
   nf  w (um)  Cc (fF)  delta %  thd_db tt / ss / ss_cold / ff      share ratio ss_cold / ff  vref ratio ss_cold  DRC, LVS  um2
   ==  ======  =======  =======  =================================  ========================  ==================  ========  ====
   2   2.5     0.770    0.0164   -69.84 / -70.11 / -68.39 / -68.38  20.4 / 131.7              18.3                pass      9103
   4   1.25    0.650    0.0167   -70.64 / -70.82 / -69.13 / -68.83  19.0 / 140.6              18.3                pass      8883
   6   0.835   0.607    0.0146   -71.00 / -71.10 / -69.47 / -69.05  18.2 / 131.0              18.3                pass      8810
   10  0.5     0.579    0.0151   -71.80 / -72.03 / -70.64 / -69.96  16.7 / 114.8              18.3                pass      8751
   ==  ======  =======  =======  =================================  ========================  ==================  ========  ====

Six fingers of 0.8333 um are off the grid, so 0.835 um was drawn (5.01 um in all).
Fewer, wider fingers raise Cc, the opposite of what the earlier extractions suggested,
because at a fixed total width the wider fingers bring longer runs of local
interconnect from the two plates side by side and taller plate columns. We have not
split Cc by source to show this. They also lower thd_db by 1 to 2 dB at every corner,
as the extra junction on each plate predicts (about 67 % more for two fingers than for
ten). Every count keeps t_phase / tau above 16 at ss_cold, and the tenth-width fault
(one finger of 0.5 um) stays a legal device at every count. The share switch keeps ten
fingers of 0.5 um, which gives the best thd_db and the least Cc, still 0.58 fF against
its 0.25 fF budget. The finger count cannot close Cc, so what is left of it has to come
from the wiring between the plates. The dummies for the reading-instant charge were
not tried (section Dummies below), and the THD row stays open with the figures of the
final cell (``dac2c_sky130:spec:thd*``).

The transistor-level reference (``make thd-reference CORNER=... JOBS=...``, 2048 words
in 64 chunks each) agrees with the final cell's map at every corner. It was run by hand
on the committed cell, one corner after the other with three or four jobs, 35 to
70 minutes a corner, and is not part of CI.

.. table:: Reference against the map on the redrawn cell (``make thd-reference``)

   ==========================  ===========  ===========  ===========  ===========
   Figure                      tt           ss           ss_cold      ff
   ==========================  ===========  ===========  ===========  ===========
   THD of the words            -72.12 dB    -71.73 dB    -70.76 dB    -70.31 dB
   THD of the map's words      -71.87 dB    -72.10 dB    -70.64 dB    -70.03 dB
   map less reference          +0.25 dB     -0.37 dB     +0.12 dB     +0.28 dB
   second harmonic, words      -72.77 dB    -77.55 dB    -70.97 dB    -72.43 dB
   second harmonic, map        -73.02 dB    -76.86 dB    -71.00 dB    -71.79 dB
   third harmonic, words       -81.98 dB    -73.92 dB    -99.67 dB    -74.90 dB
   third harmonic, map         -78.98 dB    -74.63 dB    -89.50 dB    -75.17 dB
   word error rms              0.039 LSB    0.024 LSB    0.039 LSB    0.044 LSB
   word error, largest         0.155 LSB    0.140 LSB    0.142 LSB    0.187 LSB
   verdict                     agrees       agrees       agrees       agrees
   ==========================  ===========  ===========  ===========  ===========

The map is taken at the cell's own delta here, so its THD differs slightly from the
bench's thd_db at delta_eval. Now that every share settles, the map holds at ss_cold as
well, where the first cell disagreed.

Dummies
~~~~~~~

Half-size dummy switches on the opposite phase return, when the share switch closes,
the channel charge that each plate gave them at the level it held before the share.
The share then draws its charge at the shared level. What is left is the curvature of
the channel charge times the square of the step between the plates. At the last share
of a word the reading error of curvature c thus turns from 2 c x^2 of the output level
x into 2 c (x - d)^2, d being the last bit. By a hand calculation on a full-scale tone
its second and fourth harmonics together are only about 3 dB lower, and every earlier
share gains an error of the same kind that the held plate carries on. We did not draw
them.

Gate oxide
~~~~~~~~~~

The settle bench prints the largest ``|Vg - V|`` of every switch and keeper over its run,
V being its source, drain or body, and ``make`` holds it at 1.98 V at every corner
through ``python3 -m madpas.benches.oxide check`` (tests/test_oxide.py), because
signoff does not judge device voltages. The negative levels come from vref less a
fraction k < 1 of vdd, so a switch PMOS sees at most k vdd (1.90 V at ff) once settled.

.. table:: Largest ``|Vg - V|`` over the settle bench (fresh-clone CI run of commit 94af8ab), limit 1.98 V

   ========  ========  ========  ========
   tt        ss        ss_cold   ff
   ========  ========  ========  ========
   1.969     1.739     1.948     2.063
   ========  ========  ========  ========

The check misses at ff, and ``madpas:study:switches_sky130`` stays open for it. In
copies of the netlist run through the settle bench the excess comes from three short
events. At the first clock edge after power-up the share shifter's G node, still at
vref, is pushed above it before its keeper clamps it (2.05 V, shifter_share keeper).
The share NMOS gate sn reaches 2.05 V for about 0.2 ns as it rises, and the vss NMOS
gate gz_a 2.04 V, both above vdd. The extraction couples sn to xs by 2.0 fF and to
steering nets such as t_b by 0.4 fF, which is the likely path, but we have not traced
it. Settled, every NMOS gate sits at vdd and every PMOS at most 1.90 V from its
channel.
The figure counts the body, so it is stricter than the gate-to-channel voltage while
a switch is on.

Inputs at their setup and hold limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settle bench drives d, swap and rst with their right value only from 0.5 ns before
to 1 ns after each rising clk edge and with the complement at every other time, so a
latch that captured outside that window would load the wrong bit and error_lsb would
show it. The row is met at every corner with this pattern.

Layout
------

The SKY130 cell is drawn by one Magic script, layout/sky130/madpas_dac2c.tcl, which
reads the sizes from layout/sky130/params.tcl and draws three blocks on one vertical
mirror axis: the logic at the bottom, the switch block above it and the capacitor array
on top. Each block is drawn by its own procedures (logic.tcl, switch.tcl, array.tcl),
and the script places them, joins them and flattens the result into one cell. The
outputs of the logic leave its top edge on met3 right under the inputs of the switch
block, so the nine control nets run straight up. vss of the three blocks is joined by a
met3 spine on the left of the switch block.

.. table:: Floorplan (``make``, layout log and signoff report)

   ==============  ===========================  ==============================
   Block           Size (um)                    Contents
   ==============  ===========================  ==============================
   Array           88.0 x 50.9                  24 units, 26 dummies, guard ring
   Switch block    55.4 x 22.6                  six switches, load dummy, three shifters, guard ring
   Logic           61.9 x 24.3                  clock generator, latches, steering, drivers
   Cell            88.0 x 99.3, 8751 um2        area row: at most 10000 um2
   ==============  ===========================  ==============================

Every port is labelled on metal in the top cell, in the order of the symbol. out is the
top plate of C12 (top_b) itself, so the label out marks that plate. top_a is labelled on
its met4 route where it enters the array, so that benches can probe it after
extraction. A second label top_b on the out net would rename the port net in the
extraction, so there is none.

Capacitor array
~~~~~~~~~~~~~~~

The 24 units of 7 x 7 um stand in three rows of eight, ABBAABBA, BAABBAAB, ABBAABBA,
with A for C11 (top_a) and B for C12 (out), so both capacitors share one centroid.
Nothing is routed over the array except on met3, the layer of the grounded bottom
plate. The top plates are wired on met3 tracks in horizontal channels between the rows,
one net per channel (out below row 0 and between rows 1 and 2, top_a between rows 0 and
1 and above row 2). Each unit reaches the track of its channel with a short met4 stub
from a 1 um contact patch over its own plate, dropping by via3. The stubs of top_a sit
1.5 um left of the unit centre and those of out 1.5 um right of it, mirrored, so that no
stub faces met4 of the other plate within Magic's coupling halo. The channels of top_a
join a met4 bus on the left outside the units, those of out a mirror bus on the right,
both of full height, and the two buses turn along the bottom to leave the array next to
the axis, with a grounded met4 line between them.

The bottom plates are one met3 plane on vss, opened only along the tracks, so the plane
itself is the grounded shield between the channels of the two plates and every row is
tied to the guard ring on both sides. A ring of 26 dummy units of 3 x 3 um surrounds the
24 units. Each dummy has its top plate tied to vss by its own patch and via3, and a
closed p-tap guard ring on vss surrounds the dummies.

Switch block
~~~~~~~~~~~~

The share switch sits on the axis as two mirrored halves of five fingers each, NMOS and
PMOS, so each plate meets the same half. An odd finger count, such as the single
finger of the share_tenth_width fault, puts the extra finger in the left half (top_a
side), and a half with no finger is left out. The devices of C11 (vref PMOS, vss NMOS,
shifter and load dummy) are on the left and those of C12 are their mirror image on the
right. The share shifter's 9 x 9 um Cg sits on the axis under the switch rows, with
its Ch and keeper beside it, and each vref
shifter's 8 x 8 um Cg sits outside its own side's switches. The load dummy on top_a is a
1.075 um MIM left of the side A switches, and out carries the same wiring stub without
the capacitor. The mirror forces one crossing of top_a and out. It is made on met4 over a
grounded met3 plate with a grounded met4 line between the two links, and a grounded
spine on the axis separates the two plate columns. The contacts of the share switch
leave their row on li, so no met1 of one plate runs beside a contact of the other. The
switch PMOS n-wells are tied to vref, and a closed p-tap guard ring on vss surrounds the
block.

sn runs up right of the share shifter's keeper, behind a vss met3 wall on the side of
gb, so the keeper's gs line does not cross it. Where a gate route on met4 crosses a
switching net, the lower net drops to met2 under a vss met3 shield. This is done for ga
and gb over gz_a and gz_b (both crossings on each side) and for gs over sn at the axis.
It cut ga to gz_a from 0.37 to 0.155 fF and gs to sn from 0.43 to 0.195 fF in the
extracted netlist (``make KIT=sky130 checks`` before and after, build/extracted). What
is left of gs to sn is the sn poly bar beside gs's met1 on the axis, where a shield
has no path to vss that avoids gs, and Cg's top plate near sn, where capm.11 leaves no
room. The 1.08 fF between the share shifter's G and H nodes is kept, because with the
H line moved away the settle bench read up to 2.16 V of gate oxide at ff. The shield
over sn is tied to the plate above by one met3 strap right of the axis, because a
strap on the left came within 0.4 um of the contact stack of the lone share finger of
the share_tenth_width copy (met3.3c). On a first shielded build with a strap on each
side the settle bench gave error_lsb 0.0012 to 0.0085 LSB, a least ratio of
16.7 (share switch, ss_cold) and oxide_v 1.926, 1.736, 1.945 and 2.043 V at tt, ss,
ss_cold and ff (``signoff sim signoff/dac2c_sky130.toml settle -j 2``), and Cc stayed
at 0.579 fF.

Extracted plates
~~~~~~~~~~~~~~~~

The figures below are read off the netlist that signoff extracts in ``make``
(build/signoff/dac2c_sky130/netlists/madpas_dac2c.spice, parasitics "c"), as the sum
of the wiring capacitors on each net. Device capacitances are not in them.

.. table:: Wiring capacitance after extraction (``make``)

   ======================  ========  ==============================
   Net or pair             fF        Note
   ======================  ========  ==============================
   top_a, all wiring       50.64     45.17 of it to vss
   out, all wiring         50.44     44.82 of it to vss
   top_a to out (Cc)       0.58      budget 0.25 (finding L1)
   ga, gb                  11.04     each, with the top plate of Cg
   gs                      12.87     with the top plate of Cg
   ======================  ========  ==============================

The figures are those of the redrawn cell. The first cell had 50.20 and 49.79 fF on
the plates, 0.63 fF of Cc and about 6 fF on each gate node, which did not include the
top plate of its smaller Cg. The two plates differ by 0.20 fF of wiring, about 0.01 %
in delta. The coupling Cc is more than twice its budget. The array alone extracts 0.012 fF between the plates
(``signoff extract array.toml`` in tests/cases/array). Two one-off extractions of
edited copies of the switch block, which are not in the repository, gave about
0.02 fF between the plate routes with the share switch cut out, and about 0.35 fF for
the share switch's strips, contacts and li alone, so most of Cc sits at the switch
itself. The plate
wiring is also larger than the 20 fF that the switch study assumed, which slows tau by
about 2.4 % at every corner. Both stay open until the benches of the
extracted cell measure them (``madpas:check:delta_extracted_sky130``, and the settle
row, which the first cell missed at ss_cold).

``make checks`` runs two checks of our own on the built cell. The first,
``python3 -m madpas.benches.extracted``, reads the netlist of ``signoff extract`` and
adds on each plate the units (from W and L with the typical coefficients of the kit's
cap_mim_m3_1 model, 1226.94 fF per plate) and the wiring to AC grounds (vss, vdd,
vref). On C12 it also counts the following stage's input, given to it as 3.0 fF by
``make`` (``--out-load``), which the load dummy on top_a matches. For the redrawn cell
it gives C11 = 1278.01 fF, C12 = 1277.62 fF, delta = +0.015 % and Cc = 0.58 fF, so it
fails on Cc. The check gives delta and Cc separate verdicts: it exits 1 when
delta is over 0.2 %, 3 when Cc alone is over 0.25 fF and 2 when the netlist cannot be
read. ``make checks`` (through ``make extracted-check``) lets only the Cc failure pass,
and only while the pending row ``madpas:check:delta_extracted_sky130`` stands. A delta
failure or an unread netlist fails it whether the row stands or not, and so does a
listed row under which nothing fails. A unit with ``mult`` or ``mf`` other than 1 is
refused, because the kit model uses ``mult`` only in its mismatch term. Transistor
capacitances are not in these sums. The second, layout/sky130/guard_ring.py, finds in the GDS
a closed p-tap ring around all MIM units and dummies and another around the plate
switches and shifter capacitors, each tied to the vss label by its own contacts. Both
pass. Rings that touch merge into one tap shape, and the check still finds the innermost
closed loop around each region, so a shared edge between the array ring and the switch
ring is allowed. The array and the switches fail together when their loops share an
opening. Plate MIMs inside the switch ring are taken as load dummies only when the rest
of the array has a closed ring of its own that shares no opening with the switches, or
when they cover less area than the rest of the array. Otherwise the switch ring holds
the array and both fail (tests/test_guard_ring.py).

Magic has no capacitance rules for the MIM top plate itself, so the coupling from a
unit's plate to a neighbouring unit or to the other plate's track 1.9 um away is not in
these figures, and the true Cc of the array is not known from this run. Antenna rules and the tap distance of the share
transistors were not checked.

Benches after extraction
------------------------

signoff runs four testbenches (xschem/benches/, netlisted by ``make benches``) and the
thd bench on the extracted cell at the four locked corners. Each takes its code
pattern from the sequencer of ``madpas model`` and prints its figures through a post
script or a command in madpas/benches/.

===========  ===================================================================
Bench        What it does
===========  ===================================================================
delta        words 512 (t = 1), 512 (t = -1) and 511; v_plus and v_minus after the MSB share, a_plus and a_minus corrected for the level the plates held; a check on top_a and out that swap moved the charge, else the run is void; three cells, with the nominal linear load, the upper linear load and the swinging load on out, and delta_pct, delta_abs_pct, a_plus and a_minus are those of the cell with the largest abs(delta)
settle       codes 512, 511, 768, 1023, 682 and 585 with both t, each input right only from 0.5 ns before to 1 ns after the rising clk edge; every share residual (half of top_a - out) and charge residual (plate against its rail) 0.1 ns before the clock edge, weighted by 2^-(N-k), summed per word; settle_ns of the largest share step to 0.25 LSB; t_phase / tau of each switch class and the largest gate-oxide voltage of every switch
noise        .noise of (top_a - out) / 2 in the share state with a noiseless 1 MOhm resistor at 0.5 V, and of the noisier plate in the charge state, combined by the recursion into sampled_uv
power        17 words of seed-20 random codes and swaps, the first a lead-in; energy of every source over 16 words at a largest step of 0.25 ns
thd          a command rather than a deck: schedule check and share map on the extracted cell, then the loop with the map (section THD bench)
===========  ===================================================================

Loads on out
~~~~~~~~~~~~

out is the top plate of C12, so whatever the reader hangs on it is part of C12 in every
charge and share, and its level-dependent charge is an error that the swap does not
shape. The reader of the later release is a charge amplifier behind a read switch
("Mismatch-Shaped Pseudo-Passive Two-Capacitor DAC", section 1), so during a
conversion out carries only the read switch's off junction and its wire. Until that
reader is drawn, the benches hang two kinds of load on out, each a device of the kit,
and a row takes the worse.

==============  ==============================================================  ===============  =========================
Load            Device on out                                                   At tt            Benches
==============  ==============================================================  ===============  =========================
linear nominal  cap_mim_m3_1, 1.075 x 1.075 um                                  3.00 fF          noise, delta
linear upper    cap_mim_m3_1, 1.265 x 1.265 um                                  4.00 fF          settle, power, delta, thd
swinging        nfet_01v8 gate, W 1 / L 0.15 um, source, drain and body at vss  0.86 to 1.45 fF  delta, thd
reader's gate   nfet_01v8 gate, W 1 / L 0.5 um, as above                        1.56 to 4.05 fF  make thd-gate
==============  ==============================================================  ===============  =========================

The gate capacitances are over 0 to 1 V at tt. The load dummy on top_a matches the nominal linear load. The MIM sides come from AC
runs of the kit's cap_mim_m3_1 at 1 MHz on the tt header (1.075 um gives 3.001 fF and
1.265 um 4.004 fF, independent of bias), which a test reproduces from the model's area
and edge terms within 0.2 %. The gate capacitances come from AC runs of each gate alone
from 0 to vref (``make thd-gate``), and a test holds the one at 1 V within 88 to 100 %
of Cox W (L - 2 dlc) + 2 cgso W from the kit's model file (4.49 fF for L 0.5, 1.57 fF
for L 0.15). The reader must swing less than the swinging load over 0 to vref at every
corner (0.585 fF at tt and 0.610 fF at ff), and that is its budget. A reader that
exceeds it costs about 1.8 to 3.7 dB per fF of swing at tt and ff: with the W 1 / L
0.5 um gate (2.49 and 2.59 fF of swing) the bench reads thd_gate_db -71.79 dB at tt
and -70.02 dB at ff (``make thd-gate GATE_CORNERS="tt ff"`` on the build of commit
f61b612), against -75.52 and -73.72 dB with the swinging load. No row judges
thd_gate_db.

.. table:: Benches with the loads of the reader on the extracted cell of commit f61b612 (``signoff sim signoff/dac2c_sky130.toml delta settle noise power -j 2`` and ``signoff sim signoff/dac2c_sky130.toml thd -j 2``)

   ==========================  =======  =======  =======  =======  ============
   Figure                      tt       ss       ss_cold  ff       Row
   ==========================  =======  =======  =======  =======  ============
   delta_abs_pct (%)           0.0789   0.0996   0.1095   0.0599   at most 0.2
   delta nominal (%)           0.0046   0.0046   0.0122   0.0073
   delta upper (%)             -0.0339  -0.0359  -0.0284  -0.0292
   error_lsb (LSB)             0.0085   0.0085   0.0013   0.0061   at most 0.25
   ratio_share                 47.1     26.8     16.7     114.3    at least 14
   ratio_vref                  30.9     20.2     18.3     45.6     at least 14
   ratio_vss                   81.3     37.8     62.1     144.8    at least 14
   sampled_uv (uV)             52.56    57.34    43.17    48.52    at most 90
   power_uw (uW)               31.14    28.29    26.78    35.65    at most 250
   thd_db, linear load (dB)    -77.09   -73.52   -76.39   -74.92
   thd_db, swinging load (dB)  -75.52   -73.01   -74.66   -73.72
   thd_db (dB)                 -75.52   -73.01   -74.66   -73.72   at most -75
   thd2_db (dB)                -75.80   -71.97   -75.31   -75.29   stretch
   map_check_lsb               0.059    0.030    0.026    0.057    at most 0.1
   ==========================  =======  =======  =======  =======  ============

With the reader's loads in place of the former nfet gate of W 1 / L 0.5 um, thd_db moved
from -71.8, -72.0, -70.6 and -70.0 dB to -75.5, -73.0, -74.7 and -73.7 dB. The row is
now met at tt and missed by 2.0, 0.3 and 1.3 dB at ss, ss_cold and ff, and the
swinging load is the worse of the two at every corner. The delta bench's worst cell is
the swinging one everywhere, because the dummy on top_a matches the nominal linear
load, and the Monte Carlo stretch row reads 0.114 % at tt. The two-cell thd bench takes
158 s at tt against 77 s for one cell.

The fresh-clone CI run of commit cd4e02b (``CI=true HOME=$(mktemp -d) bash .ci/run`` on
eight cores shared with other runs, 25.6 min), on the cell with the shielded gate routes
of section Switch block, read thd_db -75.58, -72.97, -74.96 and -73.41 dB at tt, ss,
ss_cold and ff, thd2_db -76.22, -71.96, -75.77 and -74.92 dB, delta_abs_pct 0.076,
0.093, 0.102 and 0.058 %, error_lsb 0.0012 to 0.0099 LSB, sampled_uv 43.2 to 57.3 uV,
power_uw 26.8 to 35.9 uW and area 8751 um2. The least t_phase / tau was 16.7 (share
switch, ss_cold), and oxide_v was 1.926, 1.735, 1.945 and 2.035 V.

.. table:: Figures per corner of the redrawn cell, from the fresh-clone CI run of commit 94af8ab (``CI=true HOME=$(mktemp -d) bash .ci/run`` on two cores, 38.8 min)

   ========================  ===========  ===========  ===========  ===========  ==========
   Figure                    tt           ss           ss_cold      ff           Row
   ========================  ===========  ===========  ===========  ===========  ==========
   delta_abs_pct (%)         0.0219       0.0420       0.0589       0.0534       at most 0.2
   a_plus                    0.50199      0.50199      0.50175      0.50240
   a_minus                   0.50221      0.50191      0.50150      0.50294
   error_lsb (LSB)           0.0090       0.0085       0.0012       0.0061       at most 0.25
   settle_ns (ns)            3.10         5.89         6.01         1.91
   sampled_uv (uV)           52.60        57.39        43.21        48.55        at most 90
   share_uv / charge_uv      37.4 / 52.0  40.6 / 57.2  30.7 / 42.8  34.8 / 47.2
   noise against kT/C        0.930        0.940        0.925        0.910
   power_uw (uW)             31.17        28.14        26.92        35.75        at most 250
   power against hand        1.134        1.145        1.095        1.158
   thd_db (dB)               -71.80       -72.03       -70.64       -69.96       at most -75
   ========================  ===========  ===========  ===========  ===========  ==========

The Monte Carlo stretch row reads -0.052 % (3 sigma of 20 samples at tt), and the area
row 8751 um2. Delta, settling, noise, power and area meet their rows at every corner,
and THD misses at every corner (section Switch redesign after extraction). The first
cell, in the fresh-clone CI run of commit 8008462, read 16.13 LSB at ss_cold and 0.00026
to 0.165 LSB elsewhere, delta 0.019 to 0.026 %, noise as now and power 25.2 to
32.7 uW. Delta rose because the fixed 3 fF dummy matches the nfet gate on out only on
average: at 0.5 V that gate is 2.6 fF at tt and 2.1 fF at ss_cold (ngspice AC runs of
the gate alone). Power rose with the wider drivers and the larger Cg.

In the first ``make`` run of the redrawn cell the noise bench failed at ss and ff. At ss the 10 MOhm resistor
that sets the share state's DC point let the leakage of the larger vref PMOS lift the
plates to 0.64 V, so the resistor is now 1 MOhm. At ff the DC point of the charge state
came out with the rst latch cleared, so the vss switch of out was off. The latch holds
in phi_a, and ngspice left the nodeset behind once it fell back to gmin stepping. The
charge state now takes its point from a short transient (``optran``) that starts from an
``.ic`` on the latch node.

Each bench's post script checks its figure against a hand calculation. sampled_uv is
held within 15 % of sqrt(kT/C) with the plate capacitance of an AC run at the corner's
temperature. It reads 7 to 9 % low at every corner, because the switch's channel noise
in the kit's models comes out below 4kT/R_on. power_uw is held within 0.65 to 0.9 times
a hand estimate that takes every size from params/sky130.toml and the cap_mim_m3_1
model of the corner. It counts the vref charge of the actual codes through the
recursion plus the gate, coupling capacitor and extracted wiring charge of the nets
that toggle every clock, with a full C vdd^2 for every Cg and Ch. With the first cell's
Cg the ratio read 1.10 to 1.16, and with the redrawn Cg (9 and 8 um) it reads 0.757,
0.752, 0.712 and 0.797 at tt, ss, ss_cold and ff (``signoff sim
signoff/dac2c_sky130.toml power -j 2`` on the extracted cell of commit f61b612), so the
window keeps about 10 % beyond that range. That the bench reads below the estimate
suggests that the shifters draw less than a full C vdd^2, which was not checked. The
bench steps at 0.25 ns at most. At tt this moved power_uw by -0.10 % against 0.1 ns
(31.134 against 31.166 uW) and halved the run (61 s against 116 s). Steps of 0.5, 1
and 2 ns read 1.2, 2.2 and 4.9 % high. Extraction
triples the vdd power (7.1 uW in ``signoff sim ... power --schematic`` at tt, 20.9 uW extracted). Note that
C vref^2 f_a / 4 alone is 1.2 times too low for this pattern, because every word
starts from a reset. The delta and settle arithmetic are checked on an ideal cell in
tests/cases/benches/delta_ideal_cell.sp: delta of 1.2024 against 1.2 pF reads
0.099900 % in both orders, settle_ns of a 3 ns share reads 22.96 ns against
tau ln(2048) = 22.95 ns (tau ln(4096) = 24.95 ns), and the residual sum agrees with
e^(-t/tau) within 0.3 %.

The delta bench shows that a single pair of weights does not describe the cell.
a_plus + a_minus is 1.004 at tt, where the extracted Cc of 0.63 fF would give about
1.0005, and the carry step 512 - 511 reads 0.35 to 1.26 LSB where the recursion with
the measured a_plus predicts 1.95 to 6.3 LSB (same CI run). In ``signoff sim ... delta
--schematic`` at tt the held plate drops by about 3 mV when the share switch opens,
and a share after a charge to vref lands about 1 mV high, so a
level-dependent charge injection is at work. Delta itself is not affected to first
order, but a_plus and a_minus cannot stand for the cell in the loop, so the THD bench
below uses a share map instead.

THD bench
~~~~~~~~~

The thd bench (madpas/benches/thd.py) is a command that signoff runs once per corner on
the extracted cell. Each deck holds two cells, one with the upper linear load on out
and one with the swinging load (section Loads on out), and each cell gets its own
schedule check, map and loop. thd_db, thd2_db and map_check_lsb are each the worse of
the two, thd_linear_db and thd_swing_db (and the thd2 pair) are printed beside them,
and the other figures are those of the cell with the worse thd_db. The steps below run
on each cell. Before the loads of the reader were named, the bench carried one cell
with the delta bench's former heavy load (an nfet gate of W 1 / L 0.5 um and 1 fF), and
the tables of this section up to the redrawn cell were made that way.

1. Schedule check. Eight words from the sequencer's first-order schedule (seed 1) run
   through the cell behind one lead-in word. For every bit the bench finds the plate
   that moved by at least 0.2 vref in phi_a while the other moved by at most 0.05 vref,
   and requires the two words of each pair to charge different plates, as equation 10
   asks. The codes (341, 683, 165, 597, 427, 619, 213, 693) keep every charged plate at
   least 0.3 vref from its rail, so the moving plate can always be told. A bit where
   neither plate is clearly charged makes the run void, and a void or broken schedule
   fails the row, because the bench then exits with an error and prints no figure.
2. Share map. 23 words with swap states picked so that each plate, rail and sixteenth
   of vref gets a share well inside its bin, which keeps the bins filled when the cell's
   levels miss the ideal ones by up to 18 LSB at ss_cold. Every share of both runs gives
   a point: the held plate's level at the end of the previous share, out and top_a
   0.1 ns before the clock edge that ends phi_b (the reading instant), and both plates
   at the end of phi_a. The run also checks that the plate charged was the one the
   pattern asked for wherever that can be seen.
3. Fit. Per plate and rail, a least-squares piecewise-linear curve on 17 levels from 0
   to vref, with a penalty on its second differences, makes the map (doc/model.rst,
   section Share maps). The penalty's weight is picked from 0, 1e-4, 1e-3, 1e-2, 0.1
   and 1 by fitting the map run alone and predicting the eight schedule words, whose
   shares that fit does not use. The picked weight then fits both runs together.
4. Loop. sigma(delta) comes from the kit's mismatch term (sw_mm_cmim = 0.47 % over
   sqrt of the unit area with its edge growth, libs.tech/combined) applied to the MIM
   units on top_a and out in the extracted netlist, 0.0134 % for 12 units of
   7 x 7 um each. The map's delta is moved to delta_eval = abs(delta) + 3 sigma with
   its own sign, and the loop runs 2^16 words at shaping 1 (thd_db), 2 (thd2_db) and 0
   (thd_unshaped_db), seed 1.

The bench fails, and prints no figure, when map_check_lsb, the map's rms error on the
eight schedule words that it was not fitted on, is over 0.1 LSB, the reference's
limit per word (below). On the first cell at ss_cold the map missed by 0.43 LSB, the
reference disagreed, and a thd_db of -48.4 dB was still judged from it. The redrawn
cell reads 0.028 to 0.073 LSB. The dependence figures (map_fit_lsb, dep_first_lsb,
dep_plate_lsb, dep_rail_lsb) are printed for diagnosis and not judged, because their
effect on the words is what map_check_lsb measures. On the first cell dep_first_lsb
read 0.255 at ff while the reference agreed there.

The penalty matters. Without it the map followed the points of its own run closely
(0.014 LSB rms at tt) but predicted the schedule words only within 0.105 LSB rms at tt
and 0.163 LSB at ff, and the transistor-level words below within 0.077 and 0.135 LSB.
A straight line costs nothing under the penalty, so only curvature that the shares do
not support is trimmed. At ss_cold the weight 0 is picked, since the shares there have
kinks that a smooth curve misses.

We tried three other indices for the map and print what each leaves. Against the
fitted curve at the reset level, the first bit after the reset reads 0.03 to 0.26 LSB
off, so it has its own row. The previous share's plate mattered at ss_cold (5.2 LSB)
while the map kept only the level of out, because there the share does not settle and
the next share holds whichever plate is not charged. Holding both plates in the map
brought that to 0.39 LSB. The previous bit's rail moves a share by at most 0.03 LSB at
every corner, so it is not an index.

The table and the reference below are of the first cell, with its nfet gate dummy on
top_a. The redrawn cell's figures are in section Switch redesign after extraction.

.. table:: thd bench per corner on the first cell (``signoff sim signoff/dac2c_sky130.toml thd``, four corners)

   ============================  ========  ========  ========  ========
   Figure                        tt        ss        ss_cold   ff
   ============================  ========  ========  ========  ========
   thd_db (row, at most -75)     -65.45    -71.19    -48.37    -62.78
   thd2_db (stretch)             -68.14    -73.30    -46.80    -65.20
   thd_unshaped_db               -65.54    -71.01    -44.20    -62.87
   thd_cell_db (own delta)       -65.45    -71.21    -48.37    -62.78
   thd_carried_db                -68.97    -72.28    -48.27    -66.02
   thd_reading_db                -73.57    -79.97    -63.46    -72.33
   thd_same_db                   -65.45    -71.21    -69.34    -62.78
   thd_flip_db                   -91.96    -92.96    -48.42    -93.00
   coupling_ppm (Cc / C)         482       437       139       552
   delta_map_pct                 -0.0244   -0.0178   -0.518    -0.0171
   delta_eval_pct                -0.0646   -0.0580   -0.558    -0.0574
   map_smoothing                 0.1       0.01      0         1
   map_check_lsb (rms)           0.037     0.027     0.427     0.048
   map_fit_lsb (rms)             0.024     0.010     0.391     0.060
   dep_first_lsb                 0.102     0.029     0.047     0.255
   dep_plate_lsb                 0.024     0.008     0.389     0.035
   dep_rail_lsb                  0.005     0.001     0.025     0.021
   ============================  ========  ========  ========  ========

The cell misses the row at every corner, by 10 dB at tt. The split shows what sets it.
thd_same_db, the loop with the part of the map that is the same in both swap states,
is the whole figure at tt, ss and ff, while the part that flips with the swap
(thd_flip_db, the shaped mismatch at delta_eval) stays near -92 dB. Of the two
level-dependent charges, thd_carried_db is the output as it stands after the share
switch opens, the net charge that junction sharing leaves and the coupling, and
thd_reading_db is the channel charge at the reading instant that the opening takes
back. At tt they read -69.0 and -73.6 dB and add up partly in phase to -65.5 dB. The
opening step r(v) of the tt map runs from -3.2 mV at 0 V to -0.2 mV at 1 V. At ss_cold
the shares do not settle (error_lsb is 16.1 there), the swap no longer cancels much and
the figures fall to -44 to -48 dB. The coupling figure is then meaningless, since the
held plates differ between the rails by the unfinished share, not by Cc.

The map sees the plate coupling on its own. Its coupling at tt, 482 ppm of 1.27 pF, is
0.61 fF, and the independent check from the extracted capacitances gives 0.63 fF.

Transistor-level reference
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make thd-reference CORNER=... JOBS=...`` holds the map against the cell itself. It
takes the bench's share map as measured (the cell's own delta, not delta_eval), builds
the loop's record of 2048 first-order-shaped words (seed 1, OSR 10, tone on bin 21 at
-1 dBFS) and runs those words through the extracted cell in 64 chunks of 32, each
behind a lead-in word, the word before it in the record. Every word is read on out
0.1 ns before the clock edge that ends its last share, and the THD row's figure is
computed from the words directly against a perfect DAC fed with the same codes. The
words depend on the cell alone, so ``--words-from`` compares a new map with the words
of an earlier run of the same cell. words.txt holds each word's code and the swap
state of all ten bits, and ``--words-from`` refuses a file whose codes or swap states
differ in any bit. Files of earlier runs kept bit 1 only and must be made again. The
target empties signoff's folder of the bench first and stops when ``signoff sim``
fails, and a missed row lets it go on only with a fresh log that holds thd_db.

The transistor-level words come from three runs: ``python3 -m madpas.benches.thd_reference``
at tt (three chunks at a time, 27 minutes, 79 minutes of one core, with waves of eight
digits before the decks were changed to twelve) and at ss_cold (five at a time,
16 minutes), and ``make thd-reference CORNER=ff JOBS=6`` (17 minutes). The maps in the
table are those of the bench run above, compared with those words by
``python3 -m madpas.benches.thd_reference ... --words-from``. A second run of words 16
to 31 at ff, behind another lead-in word and in another chunk, gave the same words
within 1e-9 LSB, so the lead-in and the chunking do not matter.

.. table:: Reference against the map

   ==========================  ===========  ===========  ===========
   Figure                      tt           ss_cold      ff
   ==========================  ===========  ===========  ===========
   THD of the words            -65.54 dB    -49.63 dB    -62.76 dB
   THD of the map's words      -65.43 dB    -48.06 dB    -62.77 dB
   map less reference          +0.11 dB     +1.56 dB     -0.01 dB
   second harmonic, words      -65.95 dB    -80.37 dB    -62.99 dB
   second harmonic, map        -65.74 dB    -66.33 dB    -62.97 dB
   third harmonic, words       -77.04 dB    -67.76 dB    -77.03 dB
   third harmonic, map         -78.14 dB    -66.59 dB    -76.95 dB
   word error rms              0.030 LSB    0.665 LSB    0.052 LSB
   word error, largest         0.14 LSB     3.30 LSB     0.29 LSB
   verdict                     agrees       disagrees    agrees
   ==========================  ===========  ===========  ===========

The limits are 2 dB on THD and 0.1 LSB rms per word. The tt figures are those of the
first probe of this cell (-65.5 dB, second harmonic -66.0 dB, third -77.0 dB). At
ss_cold the THD of the map still lands within 1.6 dB, but the words miss it by
0.67 LSB rms and by up to 3.3 LSB, and the harmonics are wrong (second -66 dB in the
map against -80 dB in the words). There the shares do not settle, so a share depends
on the whole state of both plates and of the charge phase before it, which 17 levels
per plate and rail cannot hold. The agreement is therefore met at tt and ff and missed
at ss_cold, where the thd bench's figure is a loop estimate that the cell does not
confirm word by word. The redrawn cell settles there, and its reference agrees at all
four corners (section Switch redesign after extraction).

Extraction with wire resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts with parasitics "c", so wire resistance is in no figure of the
sign-off. We extracted the cell of commit f61b612 once with ``parasitics = "rc"`` on
its [[cell]] (``signoff extract``), which gives 6306 resistors and 1913 capacitors
against 600 capacitors with "c", and ran the settle bench's deck on it at ss_cold and
ff. Through ``signoff sim`` neither settle run finished within signoff's 30-minute
time-out, so both were run with ngspice directly on copies of the bench's run folders
(one thread each) and posted with ``python3 -m madpas.benches.settle``. The ff run took
3086 s of one core, against about 90 s with "c".

.. table:: Settle bench at ff with "c" and "rc" extraction (cell of commit f61b612)

   ===============  ==========  ==========
   Figure           c           rc
   ===============  ==========  ==========
   error_lsb (LSB)  0.0061      0.0089
   settle_ns        1.91        2.52
   ratio_share      114.8       5.19
   ratio_vref       45.5        32.6
   ratio_vss        144.7       67.3
   oxide_v (V)      2.063       2.100
   ===============  ==========  ==========

error_lsb stays far inside its row, but ratio_share falls from 114.8 to 5.19, more
than 10 % of its margin. The share step that sets it (word 8, bit 5, 626 mV) falls to
77 uV within 4.6 ns, as with "c", and then leaves a tail of about 50 uV that decays
with a time constant near 10 ns and ends its phase at 4.9 uV. The fit window of 10 mV
to 30 uV sees only that tail. We read it as charge moving between the units of one
plate through the met3 resistance of the array, which "c" cannot show, but we have not
shown it. By the rule of the design review, "rc" should then become the extraction of
the configuration. It cannot within CI's 60 minutes while one settle run takes 51
minutes, so "c" stays and the item is listed under ``madpas:study:switches_sky130``.
At ss_cold the "rc" netlist did not convert at all (3133 s of one core). ga and gb
stayed between 0.97 and 1.03 V, so the vref PMOS never turned on, the keeper node xsa_h
rose to 1.51 V, top_a and out stayed within 4 mV of vss, and error_lsb read 1023 LSB.
ngspice found that run's operating point only through its transient fallback, after
gmin and source stepping failed, while the ff run and every "c" run converged by gmin
stepping. Whether the vref shifters' keepers can start in that state in the real cell,
or only from this operating point, is not known, and it was not traced. The thd bench
at ss_cold and ff on the "rc" netlist had not finished when this was written, so how
thd_db moves is not known.


Faults
~~~~~~

The faults are patches in tests/faults/ that signoff applies to copies.

==================  ==========================  =====================================
Fault               Must fail                   Result in the CI run of commit 94af8ab
==================  ==========================  =====================================
share_open          lvs                         caught
c12_short           spec:delta                  caught, 0.490 to 0.553 % at the four corners
c12_short           lvs                         caught, unit area 581.7 um2 against 588 um2
share_tenth_width   spec:settle, some corner    caught, 36.6 LSB at ss_cold; two corners outside the row
swap_stuck          spec:thd                    not caught, because the clean cell misses the row
top_coupling        spec:thd                    not caught, because the clean cell misses the row
==================  ==========================  =====================================

c12_short draws every unit of C12 at 7 x 6.925 um, the first 5 nm step that makes C12
at least 1 % smaller in capacitance (``make -C study/sky130 mim_short``, tt):
102.245 fF for a 7 x 7 um unit, 101.244 fF (-0.98 %) at 6.93 um and 101.173 fF
(-1.05 %) at 6.925 um. The kit model adds 0.15 um to each side before taking the area,
so 1 % in length is less than 1 % in capacitance. The first cell's patch drew 6.93 um,
which LVS accepted.

The swap_stuck and top_coupling runs below were made on the first cell. On the redrawn
cell we repeated them at tt by hand, each patch applied to a clone and built with
``make layout netlist``, ``signoff extract`` and ``signoff sim signoff/dac2c_sky130.toml
thd --corner tt``. With swap_stuck the bench again stops in its schedule check ("words 1
and 2 both charged top_a in bit 1"). With top_coupling the extracted Cc rises from 0.58
to 1.55 fF, the map's coupling from 442 to 1192 ppm and thd_db from -71.80 to
-67.44 dB, while thd_flip_db stays at -92.0 dB.

signoff does not simulate a fault whose row already fails on the clean cell, so we ran
the two THD faults ourselves. With swap_stuck.patch applied to a copy, the thd bench at
tt stops in its schedule check ("swap schedule broken: words 1 and 2 both charged top_a
in bit 1") and prints no figure. What a stuck swap would cost the row is thd_unshaped_db
of the table in section THD bench, -65.5 dB at tt. top_coupling.patch draws two met5
straps across the shield between the plate exits, which adds 0.97 fF between top_a and
out in the extraction (0.63 to 1.60 fF) and 0.8 fF to ground on each plate, with delta
unchanged. In ``signoff sim signoff/dac2c_sky130.toml thd`` on that copy the share map
sees it directly.

.. table:: thd bench with top_coupling.patch, against the clean cell (both ``signoff sim signoff/dac2c_sky130.toml thd``)

   ===============  ====================  ====================  ====================  ====================
   Figure           tt                    ss                    ss_cold               ff
   ===============  ====================  ====================  ====================  ====================
   coupling_ppm     482 to 1234           437 to 1096           139 to 802            552 to 1413
   thd_db           -65.45 to -63.94      -71.19 to -67.97      -48.37 to -48.34      -62.78 to -61.67
   thd_flip_db      -91.96 to -91.92      -92.96 to -92.89      -48.42 to -48.37      -93.00 to -92.91
   ===============  ====================  ====================  ====================  ====================

The 751 ppm that the coupling grows by at tt is 0.96 fF on 1.27 pF, the same as the
extraction, and it does not flip with the swap, as the unchanged thd_flip_db shows. Both
faults stay listed until a cell meets the row.

Our own checks (``make checks``) are described in section Layout above. The trnoise
check (madpas/benches/trnoise.py) sizes a source from the .noise spectrum of a known RC
and finds its transient variance 0.96 to 0.99 of .noise.

The trnoise check also runs on the extracted cell in its share state, by hand with
``make trnoise-cell CORNER=...`` after ``make``. A current source between top_a and out,
where the share switch's channel noise sits, is sized from the .noise density at that
source with NT = tau / 20. The sampled variance of (top_a - out) / 2 over 8000 tau is
compared with .noise, which keeps the record's own spread at 1.6 % (sqrt(2 tau / T), and
1.44 to 1.70 % measured over 100 blocks), below a fifth of the 10 % band. ngspice 45
does not repeat trnoise under a fixed seed, so the same sizing also runs with trrandom,
which does.

.. table:: trnoise on the cell's share state (one run by hand per corner of ``python3 -m madpas.benches.trnoise --cell build/extracted/madpas_dac2c.spice --header build/signoff/dac2c_sky130/spec/noise/CORNER/run.sp``)

   ========  ========  =======  ==========================  ===========================
   Corner    .noise    tau      trnoise over .noise         trrandom over .noise
   ========  ========  =======  ==========================  ===========================
   tt        37.4 uV   255 ps   0.980 (0.975 expected)      0.984 (0.981 expected)
   ss        40.6 uV   906 ps   0.977 (0.975)               0.984 (0.981)
   ss_cold   30.7 uV   676 ps   0.980 (0.975)               0.984 (0.981)
   ff        34.8 uV   119 ps   0.980 (0.976)               0.984 (0.982)
   ========  ========  =======  ==========================  ===========================

The expected ratios are those that the interpolated shapes of the two sources give
against the .noise spectrum (sinc^4 for trnoise, sinc^2 for trrandom). The .noise figure
equals the noise bench's share_uv at every corner. Under .option seed=1 a second
trrandom run of 120 tau repeats the first exactly, while two trnoise runs differ by 0.14
to 0.18 mV, so trrandom is the fixed-seed form of the check. The exact repeat was shown
on the 120 tau twin only, not on the full record. A corner takes about 19 minutes of one
core, so CI does not run it.

Clock phases and input timing
-----------------------------

The non-overlap generator turns clk into phi_a (clk high) and phi_b (clk low). Each
phase is the output of a NOR of clk and the delayed inverse of the other phase, so a
phase can only rise after the other one has fallen and passed the delay inverter. The
delay inverters are long-channel devices (0.42 / 1.2 um, delay_n and delay_p in the
parameter file; 2.2 um in the first cell), which sets the dead time to 0.4 to 0.9 ns
between phi_a and phi_b. The gates of the charge and share switches keep at least
1.3 ns apart at ss_cold and 0.6 ns at ff in the settle bench after extraction
(half-swing crossings), because the drivers add their own delay.

d, swap and rst pass through latches that are transparent while phi_b is high and
close when phi_b falls, a few gate delays after the rising clk edge. The steering gates
read only the latch outputs, so an input may change at any time outside a short window
around the rising edge, and the charged plate is chosen for the whole of phi_a. The cell
asks for d, swap and rst to be stable from 0.5 ns before to 1 ns after the rising clk
edge (setup 0.5 ns, hold 1 ns).

``make -C study/sky130 inputs`` checks both on the schematic netlist of the redrawn
cell at the four locked corners at 20 MHz, with a largest solver step of 50 ps (at 20 ps
ngspice stopped with "timestep too small" at tt). The dead times are taken between the half-swing crossings of phi_a
and phi_b. For the inputs, word 1 resets both plates. In word 2 (clk rises at 75 ns)
d = 1 and swap = 0 are applied, so C11 is charged and out is held at 0, and then one
input moves once at a given time after the edge (d to 0, or swap to 1). At the end of
phi_a the cell must show either the old word (top_a at vref, out where it was 3 ns after
the edge, once the share switch is off) or the new one (top_a at 0 V, or out at vref with
top_a unmoved), each plate within half an LSB. Anything else is a corrupt case. rst is
swept in two ways: rising late for the reset clock at 125 ns, and falling late for the
data word at 75 ns, each judged against the word it must give.

.. table:: Clock phases at 20 MHz (``make -C study/sky130 inputs``)

   =======  =======================  =======================  =============  =============
   Corner   phi_b to phi_a (ns)      phi_a to phi_b (ns)      phi_a (ns)     phi_b (ns)
   =======  =======================  =======================  =============  =============
   tt       0.588                    0.574                    24.399         24.439
   ss       0.856                    0.832                    24.119         24.194
   ss_cold  0.857                    0.825                    24.134         24.185
   ff       0.429                    0.422                    24.564         24.585
   =======  =======================  =======================  =============  =============

.. table:: Input edge against the rising clk edge, latest edge still taken as new / earliest kept as old (``make -C study/sky130 inputs``)

   =======  ================  ================  ================  ================  =============
   Corner   d (ns)            swap (ns)         rst rising (ns)   rst falling (ns)  Corrupt cases
   =======  ================  ================  ================  ================  =============
   tt       0.15 / 0.20       0.25 / 0.50       0.25 / 0.50       0.15 / 0.20       none
   ss       0.20 / 0.25       0.25 / 0.50       0.25 / 0.50       0.25 / 0.50       none
   ss_cold  0.20 / 0.25       0.25 / 0.50       0.25 / 0.50       0.20 / 0.25       none
   ff       0.10 / 0.15       0.20 / 0.25       0.20 / 0.25       0.10 / 0.15       none
   =======  ================  ================  ================  ================  =============

Every edge from 0.5 ns to 10 ns after the clock keeps the old word at every corner,
including the swap edge 5 ns after the clock that corrupted the plan's plain steering.
The sweep steps by 0.05 ns up to 0.25 ns after the edge and then takes 0.5, 1, 2, 5
and 10 ns, so a gap such as
swap's between 0.25 and 0.50 ns is a step of the grid, not a measured hold time, and a
corrupt word inside the capture window can still be missed. An earlier run of the
first cell with the delay inverters at L = 1 um found one, a swap edge 0.20 ns after
the clock at ss_cold that left top_a at 0.10 V and out at vref, and none was found at
L = 1.2 um. The 1 ns hold time covers the window with margin, and the settle bench
switches every input at 0.5 ns before and 1 ns after the edge on the extracted cell.
