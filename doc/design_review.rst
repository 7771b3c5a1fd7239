Design review
=============

Each row is a fault that was shown in the plan of ``madpas_dac2c`` before design work, with the fix that the architecture now carries and the test or run that covers it. Rows R2.1 and R2.2 come from the second review of the plan, and rows M1 to M5, R1, R2, R4 and R5 from the second round, held after the first SKY130 cell was measured.

.. list-table::
   :header-rows: 1
   :widths: 14 34 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1 SKY130 mismatch depends on the model set
     - The older libs.tech/ngspice models give sigma(dC/C) = 2.8 % / sqrt(A / um2) and a 3 sigma delta of about 0.26 %. The plan's 0.04 % holds only for libs.tech/combined, which is the set that signoff simulates.
     - high
     - The kit file carries the coefficient of the set that signoff simulates, and every prediction is held against that set. THD at delta_eval with the older set (about -79 dB) is run as a margin study outside CI.
     - The thd bench reads sw_mm_cmim from the libs.tech/combined model file that signoff loads (madpas/benches/extracted.py, tests/test_bench_thd.py) and gets 3 sigma(delta) = 0.040 % for the drawn units. Later issue: the Monte Carlo agreement (``madpas:agree:sigma_sky130``) and the margin study (``madpas:study:mismatch_margin_sky130``).
   * - O2 and L3 Share-state noise picks up leakage noise
     - The DC point of the floating pair is set by leakage, with a pole near 1 Hz. Single-ended .noise on top_b at ss and 125 C reads 62 to 72 uV instead of 47.9 uV, depending on where the integral starts, and the recursion then gives 82 to 92 uV for a cell whose real figure is about 64 to 68 uV.
     - high
     - The share term is taken from .noise of (top_a - top_b) / 2 and the charge term on the plate tied to vref. The DC point of the share state is set with a noiseless resistor.
     - The noise bench (xschem/benches/noise.sch, madpas/benches/noise.py) takes .noise of (top_a - out) / 2 with a noiseless 1 MOhm resistor (10 MOhm until the redrawn cell, whose larger vref PMOS leaks more at 125 C), and its post fails when the total moves by more than 1 % between integrals from 1 mHz, 1 Hz and 1 kHz, or when sampled_uv is more than 15 % off sqrt(kT/C) (tests/test_bench_noise.py). The charge term is taken on the vss NMOS, because the vref PMOS cannot be held on in a DC state. Later issue: ``madpas:agree:noise_sky130``.
   * - O3, L4, L5 and B3 Settling budget
     - 23 ns over 2.5 ns is 9.2, below the plan's own 9.5, and leaving the 170 fF of switch and wiring load out of tau brings the real ratio to about 8.3, right at 0.25 LSB. The plan's slow reference, with phases ten times longer, also drifted with leakage (0.27 LSB at the ff and 125 C crossing), and the SKY130 high capacitance corner of a 7 um unit is +14.5 %, not +11.5 %.
     - medium
     - tau is held at 2.42 ns or less with the plate load included, for about 0.08 LSB. The settle bench measures the residual of every phase directly on top_a and top_b, and the capacitance corners take both the area and the edge term.
     - The settle bench (xschem/benches/settle.sch, madpas/benches/settle.py) reads every residual directly, with no slow reference run, and its hand checks of the residual sum against e^(-t/tau) and of settle_ns against tau ln(4096) on a known R and C run in tests/test_bench_settle.py. The first extracted cell missed the row at ss_cold (16.1 LSB), and the redrawn one meets it at every corner (0.0012 to 0.0090 LSB in ``make``). Later issue: ``madpas:agree:settle_sky130``.
   * - O4 Unshaped reproduction counted the gain error
     - At delta = 0.1 % without shaping the plan's figure read -62.6 dB, almost all of it the linear gain error in the fundamental bin, so a loop that modelled delta as a pure gain would also have passed. With the fundamental left out the figure is -70.6 dB.
     - medium
     - The reproduction uses the full-band harmonic THD of y (-65.6 dB at 0.1 %), and the THD row leaves DC and the fundamental out. A stuck swap then reads about -76.6 dB at delta_eval = 0.05 % and would pass the row, so the thd bench checks the first-order schedule on top_a and top_b.
     - The reproduction tests and a pure-gain loop that fails them (tests/test_model_loop.py, figures in doc/model.rst). The thd bench's schedule check, which stops a copy with swap_stuck.patch at tt, and the thd row (``dac2c_sky130:spec:thd*``). The swap_stuck entry stays listed (``madpas:fault:swap_stuck_sky130``) while the clean cell misses the row.
   * - L1 Coupling between the top plates
     - With Cc from top_a to top_b, both weights become (1 + Cc/C) / 2 whichever plate is charged. The delta bench then reads 0 and the loop reports about -92 dB, while the real in-band error at first-order shaping is -64 dB for 1 fF. A 24 / 48 um share gate alone extracts as 3 fF or more.
     - high
     - The delta bench measures a_plus and a_minus, and the loop uses them. Cc is budgeted at 0.25 fF, with grounded shields between the plate routes and between A and B units, and the independent check includes Cc. A T-switch with a grounded middle node was not taken, because that node rejoins the pair after a reset in every share and makes a radix error (about 4 LSB at the major carry for 5 fF).
     - The shields are drawn. The extracted wiring of the drawn cell gives Cc = 0.63 fF, over the budget, most of it at the share switch itself (doc/design.rst, section Layout). The top_coupling fault, which raises the share map's coupling from 482 to 1234 ppm at tt but stays listed while the clean cell misses the thd row (``madpas:fault:top_coupling_sky130``), delta and Cc from the extracted capacitances (``madpas:check:delta_extracted_sky130``), the delta bench (``dac2c_sky130:spec:delta*``) and the loop's coupling input, whose error is not shaped (tests/test_model_loop.py; 0.63 fF reads -75.5 dB at shaping 1 in doc/model.rst).
   * - L2 Second-order THD counted the linear error of equation 13
     - Equation 13 fixes t(n,N) = 1 for the halved words, so mismatch puts a time-invariant gain of (1 - delta) / 2 on them. At delta = 0.1 % the figure read -62.8 dB, about 26 dB worse than first order, with a spike at f_b / 5 that spoils the 40 dB per decade fit.
     - medium
     - For shaping 2, y_ideal applies the halving at the measured capacitor ratio. DC and the bins of the fundamental are left out of the THD figure and of the slope fit.
     - The second-order slope test at delta = 0.001 % (tests/test_model_loop.py) and y_ideal with the halving at the given ratio (madpas/model/loop.py). The thd2 stretch row, printed by the thd bench at every corner (-68.14 dB at tt).
   * - B1 share_tenth_width escaped the settle row
     - The switches were to be sized at ss and -40 C, a crossing that CI never ran, which gave a 36 / 72 um share gate on SG13G2. At ss and 125 C a tenth of it still has t/tau = 11 and settles to 0.008 LSB, so the fault passed at every locked corner.
     - high
     - ss_cold (ss, vmin, -40 C, high passives) is a locked corner on both kits. The switches are sized there to t/tau between 9.5 and 12 with their own load, and every switch has at least ten fingers, so a tenth-width copy is a legal device.
     - ss_cold is in the locked limits that signoff runs. The share_tenth_width fault (tests/faults/share_tenth_width.patch) is caught by spec:settle in ``make`` (36.6 LSB at ss_cold), on a redrawn cell that meets the row at every corner. The sizing window of 9.5 to 12 was replaced by a ratio of at least 14 on the extracted cell (finding M1).
   * - B2 Dead zone of the SKY130 transmission gate
     - At ss, -40 C and 1.62 V a 1 / 2 um gate reaches 1.03 MOhm at 0.87 V. Meeting the budget with it needs about 800 / 1600 um for the share switch, which adds 2.3 pF to each plate and about 300 uW of drive. The extra load also dilutes a 1 % short C12 to a delta of 0.15 to 0.18 %, which passes the row.
     - high
     - On SKY130 the vref and share switches are driven beyond the rails, the vref switch boosted from vref and the share switch by a drive that touches neither plate, with every gate-oxide voltage within 1.98 V. A bootstrapped share switch was not taken, because a bootstrap network that touches a floating plate loses charge in every share.
     - The redrawn cell after extraction (``make``): settle, power (at most 35.7 uW), noise and delta are met at every corner, including ss_cold, and both c12_short entries are caught. ``madpas:study:switches_sky130`` stays open for the gate-oxide check, which misses at ff (finding R4).
   * - B4 Planned noise figure
     - At 125 C and the low capacitance corner, 1.2 pF drops to 1.04 pF on SKY130 and 1.08 pF on SG13G2. sqrt(kT/C) is then 72.7 uV and 71.3 uV, not the 77 uV of the plan.
     - medium
     - The planned values are corrected, and sizing takes the corner from both model terms and from the extracted plate parasitic.
     - The noise bench's post holds sampled_uv against sqrt(kT/C) with the plate capacitance from an AC run at each corner's temperature. The simulated figure reads 7 to 9 % below it at every corner, which the 15 % bound lets pass. Later issue: ``madpas:agree:noise_sky130``.
   * - R2.1 Inputs used through phi_a
     - The port table asked for d and swap to be stable only around the rising clk edge, but plain steering gates use them for the whole of phi_a. A swap that changes 5 ns after the edge charges C11 and then ties C12 to the same rail, and the held charge of every earlier bit is lost.
     - high
     - Fixed in the cell. d, swap and rst are held in latches that are transparent only during phi_b and close at the falling edge of phi_b, which follows the rising clk edge by the delay of the non-overlap generator. The steering therefore sees stable values for all of phi_a.
     - The input timing study on the schematic netlist at the four locked corners (``make -C study/sky130 inputs``, doc/design.rst, section Input timing): every edge from 0.25 ns to 10 ns after the clock keeps the old word. Setup 0.5 ns and hold 1 ns are stated, and rst is swept as well. The settle bench drives d, swap and rst with their right value only from 0.5 ns before to 1 ns after each rising clk edge and the complement at every other time, and the extracted cell meets the settle row at every corner with it (``make``, doc/design.rst, section Switch redesign after extraction).
   * - R2.2 Load on out
     - The load on out adds to C12 only, and no value was given for it or for the dummy on top_a. Since delta = (C11 - C12) / (C11 + C12), an imbalance of 5 fF on 2.4 pF is already 0.21 %, so a cell that meets the row with out open can fail once a buffer gate and a wire are connected.
     - high
     - The out load is specified as one nfet_01v8 gate of W = 1 um, L = 0.5 um (the input of the later buffer) plus at most 1 fF of wire. top_a carried an identical gate as a dummy in the first cell. The redrawn cell carries a 1.075 um MIM (3.0 fF) there instead, which matches the gate's mean without doubling its curvature (finding R5).
     - The delta bench (xschem/benches/delta.sch) carries two cells, one with the buffer gate alone on out and one with the gate plus 1 fF, and delta_abs_pct is the worse of the two, so the row holds at both load limits.
   * - M1 Switches sized on the schematic missed settling after extraction
     - The switch study sized every switch to t_phase / tau between 9.5 and 12 on the schematic with 20 fF of plate wiring. The extracted cell read 16.1 LSB at ss_cold against 0.25 LSB, because the extracted wiring on the shifter gate nodes lowered the coupling ratio and the share gate reached only about -0.22 V.
     - high
     - Every switch is sized for t_phase / tau of at least 14 at the worst corner on the extracted cell, with the gate-node wiring in the drive's ratio. The redrawn block has Cg of 9 x 9 um (share) and 8 x 8 um (vref), drivers three times wider, a 0.5 um share switch, a 0.7 um vref PMOS and shorter delay cells.
     - The settle row at every corner in CI and the settle bench's ratio figures from the extracted cell (``make``: error_lsb 0.0012 to 0.0090 LSB, ratio_share at least 16.7, ratio_vref at least 18.3, ratio_vss at least 37.8). share_tenth_width is caught by spec:settle (36.6 LSB at ss_cold). At ff and 125 C the cell fails to convert, the held plate leaking through the off vref PMOS (``madpas:crossings:sky130``).
   * - M4 c12_short sat on netgen's tolerance
     - 6.93 um on a 7 um unit is exactly 1 % of the length, which netgen accepts, and only 0.98 % of the capacitance.
     - medium
     - The fault draws C12's units at 6.925 um, the first 5 nm step that makes them at least 1 % smaller in capacitance.
     - ``make -C study/sky130 mim_short`` at tt: 102.245 fF for 7 x 7 um, 101.244 fF (-0.98 %) for 7 x 6.93 um and 101.173 fF (-1.05 %) for 7 x 6.925 um. Both c12_short entries are caught in ``make``, lvs on the unit area (581.7 against 588 um2) and spec:delta with 0.490 to 0.553 %.
   * - R4 Negative gate level against the oxide at tt and ff
     - A level of -0.9 V at vdd 1.62 V scales to -1.10 V at 1.98 V, so a PMOS with its plate at vref sees 2.10 V. An NMOS boosted from vref sees its whole gate voltage across the drain-side oxide when the plate starts at 0 V.
     - high
     - The shifters make the negative level as vref less k vdd with k below 1, so a settled PMOS sees at most k vdd (1.90 V at ff). The settle bench prints the largest ``|Vg - V|`` of every switch and keeper over its run, V being source, drain or body, and our own check holds it at 1.98 V at every corner.
     - ``python3 -m madpas.benches.oxide check`` in ``make`` (tests/test_oxide.py). It misses at ff with 2.063 V, from edge events of about 0.2 ns on the share and vss NMOS gates and from the share shifter's first clock edge after power-up, so ``madpas:study:switches_sky130`` stays open. The crossings are not run (``madpas:crossings:sky130``).
   * - R5 Switches that settle leave the injection term near -80 dB
     - With switches sized for a ratio of 14, the net share error for plates at 1 V and 0 V grew from -25 uV to -117 uV, about -80 dB alone in the loop, 5 dB over its budget.
     - high
     - Each attempt was judged by the share map. A deeper gate drive made the reading-instant charge nearly linear (-88 dB at tt), and a linear load dummy on top_a instead of a second nfet gate gained about 4 dB at every corner. The share switch was widened only as far as settling needs.
     - The thd bench in ``make`` reads -71.8, -72.0, -70.6 and -70.0 dB at tt, ss, ss_cold and ff after three recorded attempts on the drawn cell, so ``dac2c_sky130:spec:thd*`` stays open (doc/design.rst, section Switch redesign after extraction). Copies of the netlist show that the following stage's nfet gate on out and the 0.58 fF of Cc set the rest, -80.5 dB at ff with both removed.
   * - M3 Monte Carlo row could not fail on the negative side
     - The stretch row mc_delta held the signed delta of each sample against max = 0.3 alone. Twenty samples spread from -0.063 % to +0.017 % about their mean and the row printed "met: 0.017 %", so a sample at -0.5 % would have been met as well.
     - medium
     - The locked mc_delta row now has min = -0.3 beside max = 0.3 on both kits, and the project's copies of the limits follow the lock unchanged.
     - signoff/dac2c_sky130.limits.toml and signoff/dac2c_ihp.limits.toml, held against the lock by ``signoff lock``. mc_delta is a stretch row, so it is printed and gates nothing. With the new row, ``make`` (``signoff run signoff/dac2c_sky130.toml``) prints "met: -0.06318054 %" for the 20 samples from -0.063 % to +0.017 %, so a sample below -0.3 % now misses the row.
   * - M2 THD of the real cell is set by level-dependent charge
     - 2048 first-order-shaped words through the extracted cell at tt read -65.5 dB in-band THD, mostly second harmonic, and the part that flips with the swap only -99 dB. The loop fed with the delta bench's a_plus and a_minus read -58.1 dB with the wrong harmonic, and fed with delta alone -101.3 dB.
     - high
     - The thd bench runs the loop with a share map measured on the extracted cell at every corner, and the map is held against a transistor-level reference within 2 dB and 0.1 LSB rms per word. The switches were redesigned against settling and this error together (finding R5).
     - The thd bench (madpas/benches/thd.py) at the four locked corners in CI: thd_db -65.45 dB at tt and -48.37 to -71.19 dB at the other corners, pending as ``dac2c_sky130:spec:thd*`` (doc/design.rst, section THD bench). The reference (``make thd-reference``) agreed on the first cell at tt (-65.54 dB in the words, 0.11 dB and 0.030 LSB rms from the map) and ff, and not at ss_cold. The redrawn cell reads -70.0 to -72.0 dB in ``make``, and its reference, run by hand outside CI, agrees at every corner (within 0.37 dB and 0.044 LSB rms per word, doc/design.rst, section Switch redesign after extraction). The swap_stuck and top_coupling entries, listed while the clean cell misses the row.
   * - M5 trnoise does not repeat under a fixed seed
     - The same deck with rndseed, .spiceinit or .options seed set to 7 gave 0.561 to 0.601 mV rms on three runs each in ngspice 45.
     - medium
     - The trnoise record is made long enough that its own spread stays below a fifth of the 10 % band, and the same sizing runs with trrandom, which repeats, as the fixed-seed form of the check.
     - The trnoise check on the cell's share state (``make trnoise-cell``, madpas/benches/trnoise.py, tests/test_bench_trnoise.py), run by hand at the four locked corners: trnoise 0.977 to 0.980 and trrandom 0.984 of .noise over 8000 tau (spread 1.6 %), with trrandom repeating exactly under a fixed seed (doc/design.rst, section Faults). Not in CI, because a corner takes about 19 minutes of one core.
   * - R1 Reading instant of out
     - out was valid from the end of the last share until the reset one dead time later. Read with the share switch closed, a 4.2 / 4.2 um gate leaves +2.8 mV at 0 V and -1.2 mV at 1 V of channel charge that the opening returns, so the two instants differ by -1.2 to +3.2 LSB.
     - high
     - A word is read at the end of its last share with the share switch still closed. The share map holds both the level at that instant and what the held plate carries after the switch opens.
     - The thd bench and its reference read out 0.1 ns before the clock edge that ends phi_b. The map's opening step at tt runs from -3.2 mV at 0 V to -0.2 mV at 1 V, and the bench prints the reading-instant part (thd_reading_db, -73.6 dB at tt) beside the carried part (thd_carried_db, -69.0 dB).
   * - R2 Dummies and bottom-plate isolation
     - Closing the share switch draws 2.82 mV from two plates at 0 V and opening returns it within 0.04 uV. A dummy on the held plate and a floating bottom plate both act on charge that comes back anyway, and isolation puts a switch in series in both phases.
     - high
     - Bottom-plate isolation is dropped. Dummies stay only for the channel charge at the reading instant, which they cancel to first order. Each design attempt is judged by the share map's net error after opening and its reading-instant error.
     - The share map's two parts, printed per corner by the thd bench (thd_carried_db and thd_reading_db), which judged every attempt of the switch redesign (doc/design.rst, section Switch redesign after extraction). The dummies were not drawn, because by a hand calculation they only turn the reading-instant curvature 2 c x^2 into 2 c (x - d)^2 and add the same kind of error to every earlier share.
   * - M7 The t_phase / tau rule of 14 was held by nothing
     - With one share step slowed about three times, the settle post printed ratio_share = 3.32 and exited 0, and the test "just past 14" compared the values with 14 inside the test itself.
     - high
     - An own check after signoff holds ratio_share, ratio_vref and ratio_vss at 14 or more at every corner and names the switch and corner that miss. The cell meets the rule, so no pending row covers a miss.
     - ``make ratio-check``, which ``make`` runs after the oxide check (``python3 -m madpas.benches.ratio check``, tests/test_ratio.py with 13.99 and 14.0 fixtures, worst picks in both orders and unreadable runs, and tests/test_checks_make.py through make). On the runs of the build of commit f61b612 the least ratio is 16.66 (share switch, ss_cold).
   * - M7.1 A step too slow to fit dropped out of the worst pick
     - A share step that settled only just below 10 mV within its phase had fewer than four samples in the fit window, so it gave no tau and the class took the largest tau of the other steps. A step of tau 4.95 ns read ratio 3.32, and at 5.00 ns the same post read 14.69 with unfit_share = 1.
     - high
     - A step still above 30 uV at the end of its phase fell by fewer than ln(step / 30 uV) time constants, so its class reads ratio 0 and counts it in slow_<class>. A step that crosses the fit range between two samples is bounded by (t2 - t1) / ln(10 mV / 30 uV) and takes part in the worst pick.
     - The 4.95 / 5.00 ns case on a synthetic wave, the slow and fast edges at 31 and 29 uV and the bound against a fit in both orders (tests/test_ratio.py). On the redrawn cell every slow figure is 0.
   * - M8 The share map was never judged on the words it was not fitted on
     - A map off by 5 LSB on the schedule words still gave a thd_db. On the first cell at ss_cold the map missed by 0.43 LSB, the reference disagreed, and CI judged -48.4 dB from it.
     - high
     - The thd bench fails and prints no figure when map_check_lsb is over 0.1 LSB, the reference's limit per word. The dependence figures stay printed for diagnosis.
     - tests/test_bench_thd.py (0.099, 0.1 and 0.101 LSB, NaN, and the whole command on a perfect cell whose schedule words read 0.099, 0.101 and 5 LSB off). The redrawn cell reads 0.028 to 0.073 LSB at the four corners.
   * - M8.1 The reference could compare a stale run
     - ``make thd-reference`` ran ``signoff sim ... || true`` and then read command.log from the bench's folder. When signoff stopped before it emptied that folder, the log and share map of an earlier cell passed the grep and were compared. ``--words-from`` compared the swap state of bit 1 only, so words of another schedule in bits 2 to 10 were accepted.
     - medium
     - The target empties signoff's folder first, stops on any exit of ``signoff sim`` but 0 and 1, and goes on after a missed row only with a fresh log that holds thd_db. The words file keeps the swap state of all ten bits, and ``--words-from`` refuses a file that differs in any of them or keeps bit 1 only.
     - tests/test_thd_reference.py: the target with a stale log and stand-ins for signoff that exit 2, exit 1 without a log, and exit 1 with a fresh log, and words files that differ only in bit 1 or only in bit 10.
   * - M9 A bench near its time-out failed CI on a busy machine
     - A fresh-clone CI run on 8 cores shared with other ngspice runs lost all four power runs at the 20-minute time-out, while alone at tt the bench took 5 min 28 s.
     - medium
     - The power bench steps at 0.25 ns at most instead of 0.1 ns and saves only its sources. Every other bench took under a quarter of its time-out in a full run on 8 cores.
     - ``signoff sim signoff/dac2c_sky130.toml power``: power_uw at tt moved by -0.10 % (31.134 against 31.166 uW) and the run from 116 to 61 s. The CI run named in the closing note of this change.
   * - T4 Fewer share fingers add junction on each plate
     - Two fingers share fewer diffusions than ten, so each plate carries about 67 % more junction, which moves the level term at ff from -80.5 to about -79.3 dB. The Cc figures per finger came from switches of other widths.
     - medium
     - The finger count is chosen by thd_db on extractions of the whole cell at the drawn total width with 2, 4, 6 and 10 fingers, keeping t_phase / tau of 14 and the mirror symmetry.
     - The finger table in doc/design.rst, section Share switch finger count (copies of the tree built and run with ``signoff sim ... settle thd``). Fewer fingers raised Cc from 0.58 to 0.77 fF and lowered thd_db by 1 to 2 dB at every corner, so ten fingers stay. Cc stays over its budget (``madpas:check:delta_extracted_sky130``).
   * - M6 The row's load on out set THD, not the cell
     - thd_db read -72.0 to -70.0 dB over the four corners. On copies of the extracted netlist a linear 3 fF in place of the benches' nfet gate of W 1 / L 0.5 um read -74.8 dB at ff, and Cc scaled from 0.58 to 0.2 fF alone gained 1.4 dB there.
     - high
     - The benches carry the reader's loads of the architecture (section The load on out): a linear MIM of 3.0 fF nominal and 4.0 fF upper, and a swinging nfet gate of W 1 / L 0.15 um. The share switch's finger count was chosen by thd_db (row T4).
     - The bench netlists and their tests (tests/test_bench_delta.py, tests/test_bench_thd.py). With these loads the thd bench reads -75.5, -73.0, -74.7 and -73.7 dB at tt, ss, ss_cold and ff (doc/design.rst, section Loads on out), so ``dac2c_sky130:spec:thd*`` stays open at three corners.
   * - T1 A linear load alone eases the THD row
     - With the row judged on a linear 3 fF, a reader with a real MOS input could never make CI fail, and the cell read -74.8 dB at ff on the linear load against -70.0 dB with the gate.
     - high
     - The thd map is measured with the upper linear load and with the swinging load as two cells in one deck, and thd_db and thd2_db are the worse of the two. The W 1 / L 0.5 um gate stays a printed sensitivity.
     - The thd bench (madpas/benches/thd.py), whose worse-cell pick is tested in both orders. The swinging load is the worse at every corner. ``make thd-gate`` reads thd_gate_db -71.8 dB at tt and -70.0 dB at ff with 2.49 and 2.59 fF of gate swing, against 0.59 and 0.61 fF for the swinging load.
   * - T5 Two loads on every bench would blow the CI time
     - SKY130 alone took 32 to 39 minutes on two cores, and a second load on every bench with three maps per corner would pass 60.
     - medium
     - Only the delta bench and the thd map take more than one load, as cells in one deck. settle and power take the upper linear load and noise the nominal one.
     - The bench netlists (tests read their loads). The two-cell thd bench takes 158 s at tt against 77 s for one cell, and the power bench's coarser step saved about 55 s a corner. The CI time is in the closing note of this change.
