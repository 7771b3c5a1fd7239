Behavioural loop
================

``madpas model`` runs the back end of the DAC in numpy: a tone of 16-bit words goes
through the requantiser, the P-fold hold and the exact charge-sharing recursion of the
cell, and the output is measured against a perfect DAC fed with the same bits. The
method is that of "Mismatch-Shaped Pseudo-Passive Two-Capacitor DAC" (Steensgaard,
Moon and Temes), sections 2.1 and 3.

::

   madpas model --bits 10 --delta 0.001 --osr 10 --shaping 1
   madpas model --shaping 2 --coupling 5.25e-4 --json build/model.json --plot build/model.png

The loop
--------

==================  ===========================================================
Stage               What it does
==================  ===========================================================
Tone                coherent, on the odd bin prime to the record nearest f_b / 5, -1 dBFS, 16-bit words
Requantiser         second-order error feedback, NTF = (1 - z^-1)^2, input limited so the output stays in 0 .. 2^N - 1; runs at f_s / P
Hold                each word repeated P = shaping + 1 times; shaping 2 halves the first and third word of each three (equation 12)
Schedule            t = 1 (shaping 0), equation 10 (shaping 1), equations 12 and 13 (shaping 2); one random bit per group and per bit k, PCG64 with a fixed seed
DAC                 v(k) = a x(n,k) vref + (1 - a) v(k - 1), LSB first, a = a_plus for t = 1 and a_minus for t = -1
Sequencer           rst, d, swap and clk of a bit pattern as ngspice PWL sources, N + 1 clocks per word
==================  ===========================================================

The charged weights come from delta and the coupling Cc between the top plates,
a_plus = (1 + delta + Cc/C) / 2 and a_minus = (1 - delta + Cc/C) / 2, because with Cc
the charged plate's weight grows by Cc / 2C whichever plate is charged. A coupling term
therefore shifts both weights the same way, and swapping does not shape it.

The word rate is f_s = f_a / (N + 1) and the band edge f_b = f_s / (2 OSR), both at
the DAC after the hold, so the band stays put when the shaping changes and the
requantiser sees an oversampling ratio of OSR / P. At shaping 2 the requantiser cuts to
N - 1 bits and its code is doubled. The halved words carry bits 2 to N of that code in
bit clocks 1 to N - 1, and the share of bit N, with x = 0 and t = 1 fixed by equation
13, does the halving. That step scales by 1 - a_plus rather than one half, and the
perfect DAC applies the same factor, since it is a fixed gain and no distortion.

Figures
-------

=================  ====  ===============================================================
Figure             Unit  Meaning
=================  ====  ===============================================================
thd_db             dB    the THD row: in-band power of y - y_ideal over the fundamental, DC and the fundamental's bin left out
harmonic_thd_db    dB    harmonics 2 to 50 of y over the full band, aliased, over the fundamental
sndr_db            dB    in-band SNDR of y
sqnr_db            dB    in-band SQNR of the requantiser, its output against its limited input
delta_pct          %     the mismatch fed in
words              1     DAC words in the record
=================  ====  ===============================================================

``--json FILE`` writes the same figures with the arguments, and ``--plot FILE.png`` the
spectrum of y in dBFS with the band edge marked. Bad input (bits outside 2 to 16, delta
negative, not a number or 10 % or more, OSR under 2, shaping other than 0, 1 or 2, fewer
than 2^10 words, an output path that cannot be written) is a one-line error with exit
status 2, and nothing is written.

The sequencer writes ``vclk``, ``vrst``, ``vd`` and ``vswap`` as PWL sources. Each
clock period starts with clk low (phi_b, share) and clk rises at its middle (phi_a,
charge). rst, d and swap change only at the start of a period, half a period before the
rising edge that latches them, which meets the cell's setup of 0.5 ns and hold of 1 ns.
Clock 0 of each word resets, and clock k carries bit k with swap = 1 where t = -1.

Reproduction of the paper
-------------------------

Before any figure becomes a limit the loop must reproduce the paper's two results
(section 2.1 and section 3.2.1). ``python3 -m madpas.model.reproduce`` prints them,
and the tests in tests/test_model_loop.py hold them.

.. table:: Unshaped harmonic THD (``python3 -m madpas.model.reproduce``)

   ========  ===============  =======================  ==========
   delta     harmonic THD     -5 + 20 log10(delta)     Off by
   ========  ===============  =======================  ==========
   0.05 %    -72.17 dB        -71.02 dB                -1.15 dB
   0.1 %     -66.40 dB        -65.00 dB                -1.40 dB
   1 %       -46.41 dB        -45.00 dB                -1.41 dB
   ========  ===============  =======================  ==========

.. table:: Slope of the in-band error spectrum (``python3 -m madpas.model.reproduce``)

   ========  ========  ================  ========
   Shaping   delta     Slope             Expected
   ========  ========  ================  ========
   1         0.1 %     20.14 dB/decade   20
   2         0.001 %   39.08 dB/decade   40
   2         0.1 %     17.26 dB/decade
   ========  ========  ================  ========

In the same report, a loop that models delta as a pure gain error reads -81.4 dB at
every delta, off the line by more than 6 dB, so it fails the first reproduction
(finding O4). A stuck swap with the hold of shaping 1 reads -70.1 dB against -88.2 dB
with first-order shaping. Both are also cases in tests/test_model_loop.py.

At delta = 0.1 % the second-order slope flattens to 17 dB/decade, because the terms in
delta squared are not shaped and lie above the shaped error below about f_b / 5. The
40 dB/decade test therefore runs at delta = 0.001 %.

THD row
-------

.. table:: thd_db at OSR 10 (``python3 -m madpas.model.reproduce``)

   ==============================  ==========
   Case                            thd_db
   ==============================  ==========
   delta 0.1 %, shaping 0          -70.30 dB
   delta 0.1 %, shaping 1          -88.16 dB
   delta 0.1 %, shaping 2          -104.44 dB
   shaping 1, Cc 0.25 fF           -82.42 dB
   shaping 1, Cc 0.63 fF           -75.48 dB
   shaping 1, Cc 1 fF              -71.60 dB
   shaping 1, Cc 3 fF              -62.14 dB
   ==============================  ==========

The coupling rows take delta = 0.1 % and C = 1.2 pF. The 0.63 fF that the extracted
SKY130 cell shows between its plates (doc/design.rst, section Layout) leaves only 0.5 dB
of margin on the -75 dB row, so Cc must come down to its 0.25 fF budget. The first
round of the design review (finding L1) quoted -64 dB for 1 fF at first-order shaping,
7.6 dB worse than this loop, and its second round (finding M6) found that hand estimate
wrong.

The full-band harmonic THD counts the requantiser's noise in the harmonic bins too,
about -81 dB at 10 bits without shaping and more with shaping, so that figure is
meaningful only for unshaped mismatch.

Share maps
----------

A real cell is not described by one pair of weights, so the loop can also take a share
map measured on the cell by the thd bench (doc/design.rst, section THD bench)::

   madpas model --map build/thd-reference/tt/bench/share_map.txt --shaping 1

For each charged plate (t = 1 charges C11, t = -1 charges C12) and rail, the map holds
what a share left on out and on top_a at the end of phi_b, at 17 held levels from 0 to
vref. Between the levels the loop interpolates linearly. The held level is the level
that the plate which is not charged had at the end of the previous share, so a share
that leaves the plates apart is carried into the next bit. The first bit after the
reset has its own row. The map sets the weights, so ``--delta`` and ``--coupling``
cannot be given with it, and the halving step of shaping 2 uses the slope of the map's
t = 1 share to vss.

================  ===========================================================
Column            Meaning
================  ===========================================================
read              out at the end of phi_b, share switch closed (the reading instant)
read_a            top_a at the same instant
held              the held plate at the end of phi_a
charged           the charged plate at the end of phi_a
================  ===========================================================

A map that holds only the weights, read = a rail vref + (1 - a) level, gives the same
words as the recursion to 1e-12 V and the same thd_db at shaping 0, 1 and 2
(tests/test_sharemap.py). Three linear figures come out of a map. Its delta is the part
of read that flips with the swap, per volt of the step between the charged and the held
plate. Its coupling is the difference of the held plate between the two rails, which is
the charged plate's step seen through Cc. Its opening step r(v) is what the plates gain
when the share switch opens at level v, which is the held level of the next share less
that coupling. The thd bench moves the delta of a map to delta_eval and leaves the rest
as measured.

Speed
-----

``python3 -m madpas.model.benchmark`` converts 2^16 words at shaping 1 with the
vectorised recursion (one numpy step per bit over all words) and with a plain
per-sample Python loop on the same bits, and checks that both agree.

.. table:: One run of ``python3 -m madpas.model.benchmark``

   =============  ================
   Recursion      Words per second
   =============  ================
   vectorised     9,012,681
   per sample     269,800
   speed-up       33.4
   =============  ================

A whole ``madpas model --bits 10 --delta 0.001 --osr 10 --shaping 1`` run of 2^16
words, requantiser and measurement included, took 0.38 s of wall time here, under the
one second asked for.
