Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked concrete cases by hand and reported eight findings (R1 to R8). A second reading of the plan added
three cases (C1 to C3). The table keeps each failing case, how serious it is, what was done, and the run or
test that covers it. The failing cases were found on the schematic with estimated wire loads. The fix column
gives the design as it now stands, and its figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The peak negative conductance of the Colpitts cell ignores the conductance at its source. With a
       grounded body, gmb and gds take about a third of the peak, so the cell cancels too little loss.
     - serious
     - The NR device sits in an isolated p-well with its body on the source. Ca and Cb were sized from
       the simulated peak of -Re(Yin) of the cell with its tail, not from the formula.
     - ``make negres`` (runs/negres_tt.csv, doc/negres.png); rejection and ring rows.
   * - R2
     - One pair of Ca and Cb cannot hold the stability bound at cap-high corners and still cancel enough at
       the others, because the peak over the loss moves as C times w cubed.
     - serious
     - Cb steps with BAND. The step is switched in for WLAN, whose zero carries the series loss of L1. Cb
       and C2 are gate oxide rather than MIM (see A1), which narrows the spread of the peak over the corners
       from about 27% to about 17%. Ca is now gate oxide too, in series with a MIM ten times larger (G1).
       The bound is checked by the kick at every code across VTUNE, and by the margin rows. WLAN rejection is
       met at every locked corner on the extracted core (runs/signoff_extracted.md).
     - rejection rows at ff_cold; kmin and ring rows at ss_hot and ss_cold.
   * - R3
     - In the WLAN form the series coil L1 is in the path of the zero, and the NR cell cannot cancel its loss.
     - serious
     - L1 is 9 nH (17.7 ohm) and its two band switches are 200 um each (3.3 ohm at tt, 4.7 ohm at ss_hot),
       so the series loss of the WLAN zero is about 25 ohm with the drawn straps, inside the 35 ohm budget.
       WLAN also gets the larger Cb, which lifts the cell's peak for that loss.
     - rejection_wlan at every corner.
   * - R4
     - An input Q near 3 does not fit the NF and S11 budgets with coils of Q = 8.
     - serious
     - M1 is 290 um. With Lg = 9.5 nH and Ls = 0.5 nH the input resonates at 2.6 GHz with 52 ohm and an
       input Q of 1.5 (0.40 pF seen at the gate). The gate is biased through 25 kohm of poly.
     - s11 and nf rows at every corner.
   * - R5
     - A branch switched at one end leaves L1 hanging on its switch node, which resonates between 3 and
       3.5 GHz.
     - serious
     - L1 is switched at both ends and its ends are held at VSS through poly resistors. The C1 branch has
       one switch in the middle, because it holds no coil and so no stub can resonate.
     - kmin rows from 1 to 6 GHz at every code; rejection_wimax.
   * - R6
     - An instance temperature on the source resistor does not hold it at 290 K in ngspice.
     - minor
     - The source and load resistors are noiseless, and NF is taken as 1 + vni^2 / (4 k 290 K 50 ohm).
     - tests/test_noise.py (a 3 dB pad at 85 C reads 3.49 dB); nf rows at ss_hot.
   * - R7
     - Code 0 is the least trim current, not off, so the notch stays Q-enhanced while its branches switch.
     - minor
     - QEN low shorts the tail gate behind 1.4 kohm, so the tail carries no current. yucan_ctrl drops QEN
       for eight cycles, flips BAND, waits eight more and then restores QEN and the code.
     - ctrl_bench row; function rows (the band change runs through yucan_ctrl in d_cosim).
   * - R8
     - The first CPU estimate did not fit a 30 minute CI.
     - serious
     - The trim sweeps only the two band centres (100 mV, then 25 mV), the kick runs all its cases in one
       ngspice session, and the fault reruns function_typical at tt alone.
     - runs/ci_wall_time.txt.
   * - C1
     - The kick ran only at code 3 with 20% more tail current, past the peak of the negative conductance,
       so a lower code that oscillates could pass.
     - serious
     - The kick runs every code at 20% more tail current at VTUNE = 0, VDD/2, VDD and at the trimmed VTUNE,
       which crosses the peak wherever the notch node can resonate, and the trimmed point itself. Every run
       is printed, so the row holds the worst. At tt the peak lies between codes 1 and 2.
     - ring rows (34 cases a corner); ``make negres`` for the peak current.
   * - C2
     - The load tank has no tuning, so at ff_cold it drifts toward the rejected band.
     - serious
     - The tank capacitance steps with BAND (12.6% more in WLAN), and a 60 um varactor and 50 um of gate
       oxide on the tank sit on the notch's VTUNE node, so one VTUNE centres both. Rejection at ff_cold is
       met in both bands on the extracted core (runs/signoff_extracted.md).
     - rejection rows at ff_cold.
   * - C3
     - The coil returns use VDD as RF ground, with no decoupling and no stated supply impedance.
     - serious
     - Ld and L2 return to VRF and VRN, nodes of the bias block with 60 pF of MIM each to VSS and 30 ohm of
       poly from VDD, so the supply impedance is kept out of the notch. The NR drain returns to VRD (E5). VDD
       has 22 pF behind 2.4 ohm to damp the package resonance. Every bench feeds VDD through 0.5 nH, and trim runs at tt with 0, 0.5 and 1 nH
       gave VTUNE within 75 mV of each other.
     - every bench (benches/board.spice); doc/notes/coil-return-node.md.
   * - A1
     - (change after review) With C2, Ca and Cb all MIM, the notch moved 6% and the peak negative
       conductance 12% with the MIM corner. No varactor range both centred the trim at every corner and kept
       the WLAN node stable at the top of VTUNE.
     - serious
     - C2 and Cb are nfet_01v8 gate oxide in inversion, which moves less than 1% over the locked corners,
       and Ca followed (G1). The varactor is 125 um behind a VTUNE divider (F1). The trimmed points of each
       corner are in the datasheet's trim table.
     - rejection and ring rows at every corner; doc/notes/corner-spread-of-the-notch.md.
   * - A2
     - (found in the first whole run) Rollett K fell to 0.24 at 2.66 GHz at ss_cold in WiMAX mode,
       where the Q-enhanced tank drives the gate of the source follower and S22 reached 0.97.
     - serious
     - 14 ohm of poly in series with the output capacitor. K is now at least 5.9 at ss_cold, for about
       2 dB of gain.
     - kmin rows at every corner.

Review of the first circuit and of the revised plan
---------------------------------------------------

The first whole circuit was run outside CI (D1 to D7), the revised plan was read again by hand (E1 to E5,
M1 to M3), and its levers were tried on a scratch copy of the circuit (F1 to F4). Figures in the fix column
come from trim and kick runs at the locked corners and at ff, 1.7 V, 85 C (named ffx below), on the schematic
with estimated wire loads unless they say that they come from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - WLAN rejection was 7.0 dB at ff_cold and 5.6 dB at ffx. The codes sat at the flat top of G_neg, the
       peak moved with the MIM Ca and the FET corner, and L2 shared its return with Ld.
     - serious
     - Ld, L2 and the NR drain return to VRF, VRN and VRD. The tail is 14 + 14 CODE0 + 27 CODE1 units. The
       NR device is 0.25 um long, which steadies the peak over the corners. On the schematic WLAN rejection
       rose to 15.8 dB at ff_cold and 12.0 dB at ffx. On the extracted core the drawn capacitance closed the
       window again (L2), and the redesign of G1 reopened it.
     - rejection rows at every corner; ``make crossings``; doc/notes/corner-spread-of-the-notch.md and
       doc/notes/extracted-window.md.
   * - D2
     - QEN took 3.8 us to bring the tail back at ss_cold, because the nfet that passed the tail gate voltage
       had almost no gate drive.
     - serious
     - No device passes the gate voltage any more. QEN low shorts the tail gate behind a 1.4 kohm poly
       resistor (0.14 V on the reference diode), and QEN high releases it.
     - ``make qen`` (runs/qen_settling.csv).
   * - D3
     - WLAN rejection at tt moved by 0.27 dB with the sign of a 1 pA probe into the L1 branch.
     - serious
     - The on switches sat at exactly zero drain-source voltage, where the sign picks the source end and
       xpart = 0 splits the channel charge 40/60. Each series branch is now held at 0.1 V at one end and at
       VSS at the other, and the two polarities agree to 1e-6 dB.
     - ``make roundoff`` (runs/roundoff.csv); doc/notes/switch-zero-bias-roundoff.md.
   * - D4
     - The measurement tests used only symmetric, reciprocal networks, so swapped S-parameters, a relabelled
       port, a noise run on the wrong port and a centre sweep of RFIN all passed.
     - serious
     - An asymmetric two-port (a controlled source with unequal port resistors) with known S-parameters and
       noise. ngspice's .noise ignores the AC magnitude of every source, so a noise run that drives
       the wrong port changes nothing; the slips that do change the answer (noise referred to port 2, or read
       at RFIN) are caught.
     - tests/test_asymmetric_two_port.py.
   * - D5
     - At ss, 1.9 V, -40 C the kick decayed by only 16.7 dB per 100 ns.
     - minor
     - The case is run again after the redesign.
     - ``make crossings`` (runs/crossings.csv).
   * - D6
     - The NR characterisation built its own corner models by parsing the PDK library.
     - minor
     - ``make negres`` is a command bench run through ``signoff sim``.
     - ``make negres`` (runs/negres_*.csv, doc/negres.png).
   * - D7
     - The README quoted the designed tail range, not a measured one.
     - minor
     - The pin table quotes the tail current measured by the QEN bench.
     - ``make qen``.
   * - E1
     - The old bound (peak under the node's loss) and the new need could not both hold.
     - serious
     - The bound is the whole network's oscillation threshold, shown by the stability margin that the kick
       bench prints at every code and VTUNE with the tail 20% high.
     - kick bench (margin_*_ms); ring rows.
   * - E2
     - Ca at three times Cb loses the peak once the source conductance counts.
     - serious
     - Ca (gate oxide in series with a MIM ten times larger, plus the NR device's Cgs and the drawn wiring)
       stays near Cb (gate oxide), with the body tied to the source.
     - ``make negres``.
   * - E3
     - A MIM tank drifts from a gate-oxide notch over the corners, and one VTUNE cannot centre both.
     - serious
     - The tank is 10 um of MIM, 50 um of gate oxide and a 60 um varactor on the same VTUNE node as the
       notch, with its BAND step. On the extracted core most of its capacitance is drawn wiring.
     - rejection rows at ff_cold and ss_hot; ``make crossings``.
   * - E4
     - Extraction of capacitance alone drops the strap resistance that the notch is balanced on.
     - serious
     - The layout script computes each RF strap's resistance from its rectangles, prints it and writes
       build/layout/straps.spice, and each coil carries the straps that it feeds. The notch-loop straps are
       under 0.1 ohm. The C1 branch (0.18 ohm in all, beside a 3.3 ohm switch) and the NR drain strap
       (0.093 ohm) feed no coil and are not added.
     - layout/yucan_core.py; cells/yucan.spice.
   * - E5
     - The NR drain returned to VDD, where its RF current fed back through Cgd and the supply inductance.
     - serious
     - The drain returns to VRD, 29 pF fed from VDD through 15 ohm of poly.
     - kick and K rows with the board's 0.5 nH supply; the VSS inductance case of ``make crossings``.
   * - M1
     - A switch budget of 10 to 15 ohm gives too much WLAN series loss.
     - minor
     - The L1 and C1 switches are 200 um, 3.3 ohm at tt and 4.7 ohm at ss_hot.
     - rejection rows.
   * - M2
     - The power budget counted 4 mA of tail at code 3.
     - minor
     - Code 3 is 48 units of the tail reference, 4.42 mA at tt (``make window``). Power at tt is in the
       README.
     - power row.
   * - M3
     - The CPU tally missed the QEN step, the band-flip run and the model fault.
     - minor
     - The tally is kept with each landing's CI time.
     - runs/ci_wall_time.txt.
   * - F1
     - At the cap-high cold corner the network oscillated at the top of VTUNE while the band centre was
       still under-cancelled.
     - serious
     - VTUNE drives the varactors through a divider that maps the pin onto the varactor's inversion step,
       so the notch node never reaches its least capacitance. On the schematic the least margin was 1.5 mS at
       ss_cold. On the extracted core the margin is a project row of at least 0.3 mS in each band.
     - kick bench (margin_*_ms); doc/notes/stability-window.md.
   * - F2
     - The kick alone cannot rank stable designs.
     - serious
     - The kick bench prints the stability margin beside the ringing.
     - kick bench; tests/test_margin.py.
   * - F3
     - Separate returns improved rejection, yet the node's QEN = 0 loss rose in WLAN, so the mechanism is
       not understood.
     - minor
     - Not investigated further. The gain is kept and the rows cover it.
     - rejection rows.
   * - F4
     - With a thin margin, S11 and K move before rejection does.
     - minor
     - The margin is printed directly, so S11 and K are no longer the first warning.
     - kick bench; s11 and kmin rows at ss_cold.

Findings from the drawn core
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The TANK plane covered the input pair and its bias line (7.6 fF to GATE), so S11 in WiMAX rose to
       -7.3 dB and K fell to 4 on the extracted core.
     - serious
     - The planes keep clear of the input nets and a grounded strip shields vg1 under the tank's crossing.
     - s11 and kmin rows; doc/notes/tank-input-coupling.md.
   * - L2
     - The extracted notch node carries 1.07 pF of wiring and the gate-oxide devices simulate finger by
       finger, which shifted the notch and raised the NR peak against the loss.
     - serious
     - Retuned in eleven recorded steps, which kept the margin positive and left WLAN rejection short.
       Closed by the redesign of G1 below.
     - rejection and ring rows; doc/notes/extracted-window.md; runs/window.csv.
   * - L3
     - With the coils' metal temperature coefficient the coil loss falls 26% at -40 C, and the earlier
       schematic cut over-cancelled it and rang at ss_cold.
     - serious
     - The tail now follows absolute temperature (G3). WiMAX still over-cancels at ss_cold with the
       coefficient, because the reference also follows the poly corner.
     - ``make crossings`` (runs/crossings.csv); signoff/pending.

Third review: the drawn and extracted core
------------------------------------------

The landed core was run again outside CI, with what-if edits of its extracted netlist. Figures in the fix column
come from the extracted core: the window bench (``make window``, runs/window.csv, the trim's search and the
kick's margin probes at the four locked corners) and ``signoff sim`` of single benches, each named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - WLAN rejection missed at every locked corner (7.44, 7.90, 9.83 and 6.42 dB), with only +0.12 mS of
       margin at ss_cold. Couplings across the switched branches, Ca's MIM corner and a tail that did not
       follow temperature closed the window between need and threshold.
     - serious
     - Ca is gate oxide in series with a MIM ten times larger (1% over the corners), the pair is larger, the
       branch bias resistors stand beside their nodes (wa to wb 72 to 37 fF, la to lb gone), the band lines
       are held at RF (G11), the WLAN notch step is gate oxide, the VTUNE slope is 0.31 and the tail follows
       temperature (G3). Step 7 of runs/window.csv: WLAN 20.2, 13.7, 15.4 and 30.3 dB, WiMAX 29.4, 18.4,
       21.7 and 29.6 dB (tt, ss_hot, ss_cold, ff_cold), least margin 0.41 mS (WiMAX, ff_cold). A VTF leg for
       WLAN alone was not built: after the WLAN step moved into gate oxide the WLAN trims sat inside the
       window with 3.2 mS or more of margin. The ss trims sit at the top of the window (1.5 to 1.525 V),
       so they have no headroom upward; C1 in gate oxide, tried to narrow that spread, detuned the tank.
     - rejection, ring and margin rows at every corner; runs/window.csv; doc/notes/corner-steady-ca.md,
       branch-node-coupling.md, band-line-coupling.md, c1-gate-oxide.md.
   * - G2
     - The trim maximised AC rejection with no stability guard, and with the coils' metal coefficient it
       chose a point where K was -0.87.
     - serious
     - The search takes the best point that is stable: a positive notch-node margin at the point, then K
       above 1 from 1 to 6 GHz, walking down the ranking at most 16 candidates a band, and the bench fails
       when none is stable. The trim prints the chosen point's margin. Every bench takes the same guarded
       choice.
     - tests/test_search.py and tests/test_trim_bench.py (a stand-in whose best point is unstable in each
       band).
   * - G3
     - With the coils' metal coefficient the cold corners oscillated, because the tail was a plain mirror
       of IREF while the coil loss falls 26% at -40 C and the cell's gm per mA is highest cold.
     - serious
     - The tail reference is an 8:1 nfet pair with a poly resistor, which follows absolute temperature and
       starts from IREF (doc/notes/tail-reference.md). It still follows the poly corner (about 1/R). The
       kick's high tail is now drawn out of the NR source, set from each code's measured tail, because
       IREF no longer sets it.
     - ``make crossings`` (coil cases, runs/crossings.csv); ``make startup`` (runs/startup.csv).
   * - G4
     - The function bench ran 395 ns at 10 ps and timed out at every corner in a loaded CI run.
     - serious
     - Two transients, a WLAN run and a band-change run with VTUNE set ahead of the request, 35,072 to
       35,083 time points, counted and printed; 2.4 to 3.2 min a corner on this machine. WiMAX is read after
       VTF has settled.
     - function rows; doc/notes/band-change-transient.md; runs/ci_wall_time.txt.
   * - G5
     - The layout script is a schematic-driven placer and router, and two mirrors are not matched.
     - serious
     - layout/yucan_core.py is now a placement table (instance, kit generator, row, position, the track of
       each terminal) with hand-listed channel tracks and written-out RF straps. It does not read the
       schematic, and LVS holds the two together. M1 is two halves of 12 fingers of 12 um either side of a
       one-finger replica, the buffer sink has the 4 um finger of its reference, and every mirror has a dummy
       at each end. Every notch-loop strap is under 0.1 ohm, and the straps go to build/layout/straps.spice.
       The notch, Cb and the tank were recentred for the wiring that the new floorplan no longer puts on
       them, and Ca reduced for the lower strap loss (steps 10 to 13 of runs/window.csv,
       doc/notes/layout-recentring.md). The script is about 1000 lines, longer than the plan's short script.
     - signoff/yucan_core.toml (DRC, LVS, the layout faults); every row on the extraction;
       doc/notes/layout-script.md.
   * - G6
     - The model's rejection was compared only at the point to which it was fitted.
     - serious
     - Compared also at the trimmed VTUNE plus and minus 100 mV, at the trimmed code and the one below it;
       the row holds the worst.
     - model rows; tests/test_model_bench.py.
   * - G7
     - The caught circuit faults both edit the coil file, and the Cb-step fault no longer applied.
     - minor
     - The script no longer reads the schematic, so the Cb-step fault (a cell schematic edit) is now caught by
       LVS of the drawn core. The NR tap slip patches the script and fails LVS. A third fault patches the
       script so that the notch sheet climbs to its plane on one via stack, which stays LVS-clean and takes
       strap_notch_ohm to 5.6 ohm, and it is aimed at rejection_wlan (build = "make layout").
     - tests/test_fault_patches.py; the faults checks of signoff/yucan_core.toml and signoff/yucan.toml.
   * - G8
     - The records read signoff's log lines and the crossings patch the trim at run time.
     - minor
     - Each record bench writes figures.csv in its run folder (a deck through its post script), with the
       corner, conditions, seed and netlist of the run, and yucan.records only gathers those files.
       trim.setting_from writes the run's own values of the parameters that the board and the coils default
       after them, so the crossings run yucan.trim and yucan.kick as CI does, and yucan/crossing.py is gone.
       The lvss_tt crossing gave the same figures on this path as on the old one.
     - tests/test_records.py, tests/test_figures.py, tests/test_crossing.py.
   * - G9
     - yucan_ctrl's slack comes from a script of the project's own, not from the flow's reports.
     - minor
     - The flow reports only the worst slack over both corners, so the script stays. Every run holds it,
       with the SPEF read as the finish step reads it, against the flow's finish metrics within 0.5 ps.
       The flow's hold figure is 2.25 ps below the per-corner one because of that read
       (doc/notes/ctrl-timing.md).
     - ctrl_flow bench; tests/test_ctrl_flow.py.
   * - G10
     - Documents quote figures without their runs, and some review rows are stale.
     - minor
     - The older rows are brought up to date, and the README and datasheet figures name their runs. The
       records write no machine paths into runs/.
     - README.md; doc/datasheet.md.
   * - G11
     - BANDB drives about 580 um of switch gate from a 1 um inverter, so the gate line may couple the
       branch nodes at RF.
     - minor, found serious
     - Holding BANDB and BANDT at RF ground in a what-if raised WLAN rejection at tt from 15.8 to 20.4 dB
       after a new trim. MIM banks of 11 pF on BANDB and 3.6 pF on BANDT, with inverters four times wider.
     - step 7 of runs/window.csv; doc/notes/band-line-coupling.md.
   * - G12
     - .ci/run installs Python packages into the system Python, which a stock Debian host refuses.
     - minor
     - The packages go into build/venv (make venv, with the system's site packages visible), whose bin/
       comes first on PATH in .ci/run and the Makefile. python3-venv is installed where venv is missing.
     - The start of .ci/run with make pytest, under an empty HOME, and make venv with Debian's own Python.
   * - G13
     - Ringing read as the largest swing above the mean passed the tests.
     - minor
     - A test on a waveform whose larger swing is below the mean, and on the same waveform flipped.
     - tests/test_waveform.py.

Fourth review: the large signal
-------------------------------

The built design was read as a tile team would use it, with held-out one-tone and two-tone runs on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H2
     - The model's 1 dB point sat 22 to 37 dB above the extracted core's.
     - serious
     - A notch-node swing law fitted at each corner, and gm from the drain current per volt of emf.
     - ``make compression`` (runs/compression.csv); doc/notes/model-compression.md.
   * - H3
     - The two-tone rows named no tone level, the band sequence ignored RST_N, and the QEN settling figures came from earlier cuts.
     - minor
     - Tone level and reset behaviour stated; the settling figure's core named.
     - README and datasheet.
