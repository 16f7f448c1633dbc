Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They
worked concrete cases by hand and reported eight findings (R1 to R8). A second reading of the plan added
three cases (C1 to C3). The table keeps each failing case, how serious it is, what was done, and the run or
test that covers it. Every figure quoted here comes from the schematic with estimated wire loads.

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
       from about 27% to about 17%. The bound is checked by the kick at every code across VTUNE. WLAN
       rejection at the cap-low corner is still short; see signoff/pending.
     - rejection rows at ff_cold; kmin and ring rows at ss_hot and ss_cold.
   * - R3
     - In the WLAN form the series coil L1 is in the path of the zero, and the NR cell cannot cancel its loss.
     - serious
     - L1 is 9 nH (17.7 ohm) and its two band switches are 160 um each (about 4 ohm each), so the series
       loss of the WLAN zero is about 26 ohm, inside the 35 ohm budget.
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
     - QEN low opens the tail gate line and grounds it, so the tail carries no current. The control logic
       that sequences QEN around a band change is not built yet.
     - signoff/pending (ctrl rows).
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
     - The tank capacitance steps with BAND (12.6% more in WLAN), so the tank follows the passed band. It has
       no VTUNE varactor yet, and rejection at ff_cold is still short.
     - rejection rows at ff_cold; signoff/pending.
   * - C3
     - The coil returns use VDD as RF ground, with no decoupling and no stated supply impedance.
     - serious
     - Ld and L2 return to VRF, a node of the bias block with 60 pF of MIM to VSS and 30 ohm of poly from
       VDD, so the supply impedance is kept out of the notch. VDD has 40 pF behind 2.4 ohm to damp the
       package resonance. Every bench feeds VDD through 0.5 nH, and trim runs at tt with 0, 0.5 and 1 nH
       gave VTUNE within 75 mV of each other.
     - every bench (benches/board.spice); doc/notes/coil-return-node.md.
   * - A1
     - (change after review) With C2, Ca and Cb all MIM, the notch moved 6% and the peak negative
       conductance 12% with the MIM corner. No varactor range both centred the trim at every corner and kept
       the WLAN node stable at the top of VTUNE.
     - serious
     - C2 and Cb are nfet_01v8 gate oxide in inversion, which moves less than 1% over the locked corners.
       The varactor shrank to 150 um and the trim now sits between 0.9 V and 1.3 V at every corner.
     - rejection and ring rows at every corner; doc/notes/corner-spread-of-the-notch.md.
   * - A2
     - (found in the first whole run) Rollett K fell to 0.24 at 2.66 GHz at ss_cold in WiMAX mode,
       where the Q-enhanced tank drives the gate of the source follower and S22 reached 0.97.
     - serious
     - 14 ohm of poly in series with the output capacitor. K is now at least 5.9 at ss_cold, for about
       2 dB of gain.
     - kmin rows at every corner.
