Design review table
===================

Three reviewers read the plan of xo32k before any design work, and two more rounds followed the
first landing. This table keeps each of their findings in our own words, with its number from
the plan's review, what we did about it and what now covers it. Cases that we found ourselves
follow from number 32. An entry of "not built yet" means that no test or run covers the case
today, and the matching row stands in ``signoff/pending``. The third and fourth reviews of the
landed design numbered their findings from 32 as well, so they have a table of their own at the
end, with R before the review's number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The bulk feedback only scales gds by (1 - L), so with gm/gds near 16 at 0.3 V the boost
       stays near 1.07 while L is below 1, and the paper's equation (1) parts from the admittance
       form once L grows.
     - high
     - Out of reach with this cell so far. With L below 1 at every start-up and throttled point
       from 0.12 to 0.5 V, Af may be at most 0.182 and the boost at the throttled points of 0.12
       and 0.15 V is 1.042 to 1.056. The gm bench reads 1.07 to 1.14 after extraction, and that
       comes from gate-to-bulk coupling.
       First attempt in ``doc/attempts/gm_boost.md``; ``spec:gm_boost`` stays pending.
     - ``benches/gm.sp`` in ``signoff run`` on the extracted cells; ``tests/test_sizing.py``
       (equation (1) against the .ac, listed as ``miss:xo_core_equation_1``); ``python -m
       study.tables``, table Boost and loop gain
   * - 2
     - A cross-coupled level shifter with 0 to 0.3 V gates never flips, and weak pull-ups give
       unequal edges.
     - high
     - Two current-limited shifters, one per phase, into an SR latch on VDD18.
     - not built yet
   * - 3
     - The regulator's filter settles in seconds, so a steady bench that waits for it reads an
       unthrottled core.
     - high
     - A Newton search on the slow state. The filter node VF was an unknown at tt and ss_cold. Since
       the regulator's repair the filter is gone and the detector's output DA, which integrates on
       16 MIM units, is the loop's slow node and an unknown at every corner (doc/steady.md).
     - ``benches/steady.py`` in ``signoff run``; ``tests/test_steady_bench.py``
   * - 4
     - A 256-cycle crystal transient moves the envelope by under 2 %, so it cannot check the swing.
     - medium
     - Presets at 0.7, 1.0 and 1.4 times the steady amplitude, judged by the envelope's growth
       rate.
     - not built yet
   * - 5
     - Forward body bias through a pseudo-resistor collapses, and at ff_hot the forward junction
       conductance swamps w C2.
     - medium
     - The bulks are pulled through 100 Mohm. BN pulled from VDD reaches 0.297 V at ss_cold, 0.237
       V at tt and 0.089 V at ff_hot, where the junctions absorb the pull's current. The pull
       itself is not drawn yet.
     - ``python -m study.tables``, tables Balance servo and Slow loops; ``tests/test_gmin.py`` (the
       levels against gmin); the op bench is not built yet
   * - 6
     - At ss_cold the cell did not start (rneg_ratio 0.28 at 0.3 V).
     - high
     - The servo lets the width ratio be set for ss_cold. With 2200/1.25 and 300/0.35 the schematic
       reaches rneg_ratio 5.34 at the ss_cold start-up point, 5 mV of header drop included. ss_cold
       needs VDD of 0.21 V for rneg_ratio 1 and 0.293 V for 5.
     - ``python -m study.tables``, tables Start-up point and ss_cold against VCORE; the zin, steady
       and line benches are not built yet
   * - 7
     - mn_quarter_width and c1_open cannot be caught while their rows fail.
     - high for the flow
     - Each fault is planted with the part that it tests and listed as pending while its row is
       unmet. c1_open stays as ``xo32k:faults:c1_open``.
     - ``tests/faults/c1_open.patch`` in ``signoff run``; mn_quarter_width is not planted yet
   * - 8
     - The Gm needed at ss_cold was taken from the tt load.
     - medium
     - The sizing code takes the MIM at its corner value (1.122 at ss_cold, 0.884 at ff_hot,
       measured on the kit's model) and the cell's own capacitances from its admittance.
     - ``tests/test_sizing.py`` (coefficient and critical Gm against the hand calculation, full
       matrix against an .ac stand-in); ``python -m study.tables``
   * - 9
     - Gm,eq taken as Rneg w^2 C^2 fails at ff_hot, where gds exceeds w C.
     - medium
     - Gm,eq is Re y21 - Re y22 from the admittances at 32.768 kHz, with port currents into the
       cell.
     - ``benches/gm.sp``; ``tests/test_gm_bench.py`` against a linear stand-in
   * - 10
     - At ff_hot the full-on cell overshoots the C0-limited optimum.
     - medium
     - The header's replica servo caps the start-up current at ff_hot. The schematic of xo_top
       draws 319 nA at VCORE 0.148 V there, with rneg_ratio 7.12.
     - ``benches/zin.sp`` in ``signoff run`` on the xo_top schematic at ff_hot; ``benches/op.sp``
   * - 11
     - The device table understated pfet_01v8_lvt at ff_hot.
     - low
     - The plan's table was corrected. Our own tables show that a 10 um pfet finger carries about a
       sixth of the current per um of the plan's 1 um device.
     - ``python -m study.devices``, ``doc/devices.md``; ``tests/test_devices.py``
   * - 12
     - Below the FB pole the feedback inverter keeps its full gain, so with 1 Gohm pulls the bulk
       loop relaxed after a 1.7 mV kick (161 mV at tt).
     - high
     - Pulls of 100 Mohm. The kick now settles at tt, ss_cold and ff_hot, and the same deck with 1
       Gohm still relaxes at tt. The magnitude bound of the sizing code stays above 1 (case 33).
     - ``tests/test_settle.py``
   * - 13
     - The regulator can hunt, because its filter, XIN's bias and the envelope lag alike in one
       loop while the steady search finds the balance whether stable or not (also case 1 of the
       second review of the plan).
     - high
     - loop_damping from the root's Jacobian, with C^-1 fitted from injected currents. It is
       measured only where the search has a root. The envelope run that is to check it is not built.
     - ``benches/steady.py`` (loop_damping); ``tests/test_steady_math.py`` (damping on known
       matrices); ``tests/test_steady_bench.py`` (C^-1 of a 100 pF stand-in node);
       ``xo32k:spec:loop_damping`` pending
   * - 14
     - A steady search on Im and VCTRL alone leaves XIN, the bulks and the squarer's input at their
       presets (also case 2 of the second review).
     - high
     - Every net is measured at each corner, and those slower than an evaluation become unknowns.
       At tt they are XIN, VF, VH and, until the sort, BP, BLB and BN. Every other net starts where
       the last run ended.
     - ``benches/steady.py`` (its node lines); ``tests/test_steady_math.py`` (plan)
   * - 15
     - gm_boost can pass at a VCORE where the oscillator never runs (also case 3 of the second
       review). The study shows why: the boost falls from 1.16 to 1.12 at tt between VCORE 0.12 and
       0.3 V.
     - high
     - The gm bench is to run the steady search first and print no boost without a root. That bench
       is not built, because the search has no root at tt and ss_cold. Until then gm.sp prints no
       figure when its servo stand-in cannot put XOUT at VDD/2.
     - ``tests/test_gm_bench.py`` (no figure unbalanced); the gm bench at the root is not built
   * - 16
     - Width was said not to close the ss_cold gap.
     - high
     - Confirmed. ss_cold is bounded by capacitance, and width trades ss_cold against ff_hot (4.65
       to 5.96 at ss_cold and 6.46 to 4.02 at ff_hot from 2000 to 2600 um at L 1.0). On the xo_top
       schematic the chosen 2200/1.25 core gives 5.16 at ss_cold, 12.4 at tt and 7.12 at ff_hot.
     - ``python -m study.tables``, table Widths and lengths; ``benches/zin.sp`` in ``signoff run`` on the xo_top schematic
   * - 17
     - VCTRL as an unknown gives the Jacobian a duplicate column.
     - high
     - Only nets that keep a preset are unknowns, and a Jacobian column below three times the
       residuals' noise fails the search. VCTRL settles within a cycle at every corner.
     - ``tests/test_steady_math.py`` (a dead column fails); ``benches/steady.py``
   * - 18
     - A drift read from two cycle averages is noise.
     - high
     - Residuals are the currents in each slow node's DC paths, summed from the pin currents of its
       devices, averaged over 6 measured cycles. At tt the XIN current agrees between a cosine and
       a sine start within its noise, but on the circuit before the regulator's repair Rnet moved by
       0.093 Rm and the XIN current by 0.8 % under tighter tolerances, more than the scatter. On the
       repaired circuit all four cases of the test pass.
     - ``tests/test_steady_bench.py`` (KCL at every node, start phase and tolerance)
   * - 19
     - The gm bench cannot force the root's XIN average.
     - medium
     - Hold VCORE and the bulk averages and print the trip offset.
     - not built yet (no root at tt and ss_cold)
   * - 20
     - The CI budget rested on one cost figure.
     - medium
     - Measured per corner for the steady and line benches (doc/ci_time.md).
     - ``doc/ci_time.md``
   * - 21
     - The envelope bench's minimum swing was its start value.
     - low
     - Count from the first time the swing exceeds the squarer's need.
     - not built yet (the envelope run)
   * - 22
     - The start-up current has no bias that holds its window.
     - high
     - The header mirrors the bias through a replica and a current-mode servo on VDD18 (case 40).
       Where the replica cannot carry its share, at ss_cold, VCTRL falls to 31 mV and the header is
       fully on with a 3.6 mV drop. The start-up current is 30.7 nA at ss_cold, 181 nA at tt and 319 nA
       at ff_hot.
     - ``benches/zin.sp`` in ``signoff run`` on the xo_top schematic at every corner; ``benches/op.sp``; ``tests/test_bias.py``
   * - 23
     - With fixed bulks the tt steady current and the swing collide.
     - high
     - Reproduced: with fixed levels the core draws 22.4 nA at tt and VCORE 0.15 V. With BN at VSS
       and the servo it draws 5.75 nA at the critical Gm.
     - ``python -m study.tables``, tables Fixed bulk levels and Balance servo
   * - 24
     - With fixed bulks the throttled core has no gain at ff_hot.
     - high
     - Reproduced: XOUT within 28 mV of VCORE at 0.15 V, gm/gds 1.49, rneg_ratio 0.61. With the
       servo rneg_ratio is 6.29 there. The balance servo of xo_top holds XOUT within 0.4 mV of VCORE/2
       at the start-up point of every corner, with BP from 0.05 V at ss_cold to 1.45 V at ff_hot.
     - ``python -m study.tables``, tables Fixed bulk levels and Balance servo; ``benches/op.sp``
       (trip_error_mv); ``benches/zin.sp`` in ``signoff run`` on the xo_top schematic at ff_hot
   * - 25
     - Gate-drain overlap bridges XIN and XOUT like C0, so counting it to ground overstated
       ss_cold.
     - high
     - The sizing code takes the cell's full admittance matrix. The bridging capacitance is 0.88 to
       1.28 pF at the start-up points. The zin bench prints the pin capacitances and the bridging
       capacitance of xo_top, 2.6 to 3.0 pF with C0, and the header drop at ss_cold is 3.6 mV.
     - ``tests/test_sizing.py`` (an .ac stand-in with and without the bridging capacitor); ``python
       -m study.tables``; ``tests/test_zin.py`` (the bench against the Pierce form at ss_cold)
   * - 26
     - The beta-multiplier cannot run from 0.3 V.
     - high
     - The bias runs from VDD18 and is part of xo_regulator, laid out and signed off. It starts from a
       VDD18 ramp at every corner within 3.5 ms. The servo on VDD18 draws the regulator's VDD18
       current to 7.6, 11.8 and 17.6 nA at the start-up point (ss_cold, tt, ff_hot).
     - ``tests/test_bias.py``; ``python -m study.bias``; ``benches/op.sp``; ``signoff run`` drc,
       lvs and pex on xo_regulator
   * - 27
     - VDD18 noise reaches the bias through the resistor's gate.
     - medium
     - The gate is fed through a pseudo-resistor, and precharged at start-up (case 42). The step
       itself is not simulated yet.
     - not built yet (the ripple bench)
   * - 28
     - ngspice's default gmin sets the slow levels.
     - high
     - Every study deck and bench runs at gmin 1e-18 S. At ss_cold BN moves by 1.4 uV and Rf by 0.9
       % between 1e-20 and 1e-18 (the levels of ``tests/test_gmin.py``), while the default 1e-12
       moves BN by 8.6 mV and reads Rf at 2.0e12 instead of 9.3e13 ohm. Rf is read from its
       admittance with its drawn diffusion areas (case 58).
     - ``tests/test_gmin.py``
   * - 29
     - A servo that senses XIN's DC has Rf's lag in its loop.
     - high
     - The servo senses XOUT at its pair's gate. The study's lags leave a window for its crossover
       at tt (2.5 to 13 ms) and ss_cold (7 ms to 2.2 s) but none at ff_hot (case 35). At tt the
       servo runs out of range once the swing passes about 100 mV (case 54).
     - ``benches/steady.py`` (BP and BLB in the sort); ``python -m study.tables``, table Slow loops
   * - 30
     - Without VDD18 the core has no safe state.
     - high
     - The header, its replica and the BN pull reach VDD through an nfet_01v8 switch whose gate is
       the VDD18 power-good, so with VDD18 absent they are off. The power-good rises 7.5 ms (ff_hot) to
       9.2 ms (tt) after the bias starts. I(VDD) is 0.04 nA at ff_hot with VDD18 at 0 and while it
       ramps over 32 cycles. The release follows the bias and a fixed delay, not BP's settling (case 47).
     - ``benches/powerup.sp`` in ``signoff run`` on the xo_top schematic at tt and ff_hot
   * - 31
     - The servo's own offset lands on the trip point.
     - medium
     - The servo's pair is 4 fingers of pfet_01v8 5/7 um a side (140 um2) over a load of the same
       area, and VCORE/2 comes from two pfet_01v8_lvt diodes of 160 um2 each. Over 40 mismatch
       samples at tt the op bench reads XOUT from -1.90 to +2.68 mV off VCORE/2, sigma 1.11 mV,
       so 3.3 mV at 3 sigma. With 40 um2 diodes it read sigma 1.71 mV, 5.1 mV at 3 sigma.
     - ``signoff sim signoff/xo32k.toml op --schematic --corner tt --samples 40`` (outside CI)
   * - 32
     - Found in the sizing tests. On the schematic at the tt start-up point equation (1) gives 51
       uS where the .ac gives 19.8 uS, outside 0.7x to 1.4x.
     - low
     - None. The admittance form is the one the gm bench measures, and equation (1) stays in as a
       check that fails while L is large.
     - ``tests/test_sizing.py`` (``miss:xo_core_equation_1``)
   * - 33
     - Found in the sizing tests. The magnitude bound of the bulk loop is 1.38 near 940 Hz at the
       tt start-up point with 100 Mohm pulls, while the kick settles.
     - medium
     - None yet. The bound ignores phase and is cautious. Pulls of about 40 Mohm or a weaker
       feedback inverter would meet it, and both cost start-up margin at ff_hot.
     - ``tests/test_sizing.py`` (``miss:bulk_loop_bound``); ``tests/test_settle.py``
   * - 34
     - Found in the device tables. pfet_01v8_lvt at L 0.35 um carries 15 times its current at L 0.5
       um, and the pfet to nfet ratio over the corners is smallest there.
     - low
     - MP is drawn at L 0.35 um and the servo absorbs the spread.
     - ``doc/devices.md``; ``python -m study.tables``
   * - 35
     - Found in the study. A minimum lvt pseudo-resistor falls to 7.3e7 ohm at ff_hot, so Rf's lag
       is 0.9 ms and a 4 pF filter built from it 0.3 ms, faster than the bulk pulls. The slow loops
       cannot stay a factor of 10 apart at ff_hot.
     - high
     - The filter is gone since the regulator's repair (case 62). The loop's slow node is now DA,
       integrating the detector's current on 16 MIM units, whose rate at ff_hot against the bulk
       pulls has not been worked out.
     - ``python -m study.tables``, table Slow loops; the steady bench is not built yet
   * - 36
     - Found in the study. At ss_cold with BN at full forward bias the servo reaches VSS below
       VCORE 0.25 V, and XOUT sits up to 17 mV under VCORE/2 at 0.12 V.
     - medium
     - None yet. The amplitude loop lowers BN before VCORE falls that far, which the steady search
       must show.
     - ``python -m study.tables``, table Balance servo
   * - 37
     - Found while the rules check was brought up on the primitive cells. Its first form took every
       nFET in a p-well ringed by nwell for a bulk-driven one, so guard_nfet, an nFET on the
       substrate inside an nwell guard ring, failed for want of deep n-well.
     - medium
     - Fixed. A ringed p-well whose own p-taps are joined in metal to the p-taps outside the ring
       is the substrate, and its nFETs are not bulk-driven. The same cell with its bridge removed
       is still reported.
     - ``tests/test_rules.py`` (guard ring around a substrate nFET, with and without its bridge);
       ``make rules`` in ``.ci/run``
   * - 38
     - Found in the extraction of pair_servo. Magic gives the whole source area of the shorted end
       dummies to one of them, where our schematic splits it by region.
     - low
     - None. Both dummies lie between S and B, so the junction on S is the same in total and LVS
       matches. The extracted netlist is the one the benches simulate.
     - ``signoff run`` lvs and pex on pair_servo and both mirrors
   * - 39
     - Found in the mirror generator. With an odd reference count and an odd output count no row
       is symmetric, so the reference's centroid sits half a unit off the output's.
     - low
     - The extra output unit goes to the right, and mirror_bias_p is drawn with two reference
       units. A block that needs a 1:1 mirror of one unit gets the offset.
     - ``tests/test_matched.py`` (the default patterns)
   * - 40
     - Found while the bias was designed. doc/study.md read the start-up window as a rise of 2.6 to 5
       times in the bias from ss_cold to ff_hot. The 151 nA at ss_cold is the header's saturation
       current at full drive, set by its width, so only ff_hot constrains the bias.
     - medium
     - doc/study.md is corrected. The bias must hold 400 to 800 nA at ff_hot through the header's
       ratio, and its spread over the corners is free. As built, the replica carries 2.66 nA at ff_hot
       against 4.35 nA of reference, because the servo's mirrors sit at unequal drain voltages, and the
       core takes 319 nA there with rneg_ratio 7.12.
     - ``doc/regulator.md``; ``benches/op.sp``; ``benches/zin.sp`` in ``signoff run`` on the xo_top schematic
   * - 41
     - Found while the bias was designed. An lvt pFET mirror of 2/4 um carries a nanoampere at
       ff_hot in its leakage, with a few tens of millivolts of gate drive, and the branch current
       then rises about 2.4 times from tt.
     - medium
     - The mirror is 0.42/20 um, and mirror_bias_p is drawn at that size.
     - ``python -m study.bias``; ``tests/test_bias.py``
   * - 42
     - Found while the bias was designed. The pseudo-resistor on the resistor's gate (finding 27)
       keeps that gate near 0 V for about 0.7 s at tt and 2 minutes at ss_cold after VDD18 rises,
       and the bias stays off as long.
     - high
     - The start-up node Y precharges the gate through a standard-threshold pFET until the bias
       runs.
     - ``tests/test_bias.py`` (the ss_cold ramp)
   * - 43
     - Found in the header study. The header must be 337 um wide for the ss_cold core's 31 nA at
       5 mV, and at that width it leaks 16 uA at ff_hot with its gate at VDD. With VDD18 absent no
       gate level can hold vdd18_absent_current (30 nA).
     - high
     - The switch sits on the supply side instead, an nfet_01v8 between VDD and the header's source
       whose gate is the power-good, so xo_core keeps its sources on its substrate taps. It leaks
       3.2 pA/um at ff_hot with its gate at 0, and the row reads 0.04 nA at ff_hot.
     - ``benches/powerup.sp`` in ``signoff run`` on the xo_top schematic
   * - 44
     - Found in the chain's resistance check. At ff_hot about 80 pA leaks from the chain into the
       substrate with the chain at 0.2 V, 8 % of a branch, so the current at its two ends differs.
     - low
     - None. At ff_hot the drop over the chain's resistance gives 1.06 nA against the branch's
       1.13 nA, well inside the third that the bias may be off by there.
     - ``tests/test_chain.py`` (at tt); ``python -m study.bias``
   * - 45
     - Found in the chain's sign-off. chain_bias is 6,277 um2 against the 5,500 um2 that the area
       table gives the bias resistor, so the area stretch row is further at risk.
     - low
     - None yet. A tap strip in every other gap between row pairs would save about 9 % of its
       height.
     - ``signoff run`` (chain_bias.area_um2)
   * - 46
     - Found in a mismatch run of the zin bench at ss_cold. The 40 samples give rneg_ratio from 4.63
       to 5.74, and 12 are below 5. The row samples tt only, where the least is 11.2.
     - medium
     - Fixed with the repair of the regulator: the BN pull now forward-biases MN to 0.38 V at
       ss_cold, and the 40 samples give 6.12 to 8.94 (doc/regulator.md). The draw at seed
       20261223 was not run again.
     - ``signoff sim signoff/xo32k.toml zin --schematic --corner ss_cold`` (outside CI)
   * - 47
     - Found while the power-good was built. It releases the header a fixed delay after the bias
       starts (7.5 to 9.2 ms), not once BP has settled, and a VDD18 ramp longer than about 7 ms would
       see the header turn on during the ramp.
     - medium
     - None yet. A release from the balance servo's own state is not built.
     - ``benches/powerup.sp`` (a 32-cycle ramp); not built yet for longer ramps
   * - 48
     - Found while the balance servo was built. Its crossover is set by a 2 nA tail and a 1 pF
       Miller capacitor, so it is far faster than the milliseconds that finding 29's window asks.
     - medium
     - None yet. The steady bench reads BP's admittance as a loop of about 20 cycles at tt and 40 at
       ss_cold, faster than the window.
     - ``benches/steady.py`` (the node lines of each corner)
   * - 49
     - Found in xo_regulator's sign-off. The cell is 34,503 um2 with VCTRL's 16 MIM units (26,213 um2
       with one), against about 9,000 um2 that the area table gives the regulator's filter, the bias
       resistor and a share of the other devices.
     - low
     - None yet. The long 0.42/20 um mirrors lie in single rows, and only CF sits over the chain.
       Folding the mirrors and placing CC, CG and the start-up capacitor over the chain would recover
       part of it. The area stretch row is further at risk.
     - ``signoff run`` (xo_regulator.area_um2)
   * - 50
     - Found in the power-up bench. While VDD18 ramps, the bias's start-up kick holds NB high, and a
       BN pull mirrored from NB onto VDD drew 2.7 uA from VDD at ff_hot.
     - high
     - Fixed. The BN pull sits behind the power switch, in xo_regulator.
     - ``benches/powerup.sp`` at ff_hot
   * - 51
     - Found in the layout's LVS and the helper's read of it. The schematic writes mirrors finger by
       finger without the dummies that the layout draws in its matched rows, so the junction areas
       that the schematic simulates differ a little from the drawn ones.
     - low
     - The detector's source and the BN pull now follow the drawn rows. The other mirrors keep
       the difference, which LVS does not see and which is far below the corner spread.
     - ``signoff run`` lvs on xo_regulator
   * - 52
     - Found in the op bench. The bound of the bulk loop's gain, with C1 and C2 taken as ideal
       couplers, is 2.96 at the tt start-up point and 1.44 at ss_cold.
     - low
     - None. The loop's gain proper is this times each capacitor's coupling against its bulk's own
       capacitance, which the op bench does not read. Finding 12's settling test covers the loop.
     - ``benches/op.sp`` (loop_gain_bound); ``tests/test_settle.py``
   * - 53
     - Found by the steady bench at ff_hot. With one MIM unit on VCTRL, the detector and the header
       followed each cycle's swing and held a period-2 state. A plain 128-cycle transient from
       ``.ic`` presets with Im of 140 nA shows XOUT swinging 167 and 88 mV and VCORE at 104 and
       63 mV on alternate cycles.
     - high
     - Fixed. VCTRL has 16 units, and the same transient settles at 128 mV. With 8 units it rang
       for about ten cycles. The steady search stops without a root where even and odd cycles
       differ by more than 5 %.
     - ``benches/steady.py`` at ff_hot; the transients are scratch runs outside CI
   * - 54
     - Found by the steady bench at tt. Once the swing passes about 100 mV, XOUT's mean falls 14 to
       40 mV below VCORE/2, BP is pinned at VSS and the servo's integrator (BLB) winds up. The
       search then has no root, and a plain 96-cycle transient with Im of 100 nA shows BP falling
       from 574 mV to 0 within 60 cycles.
     - high
     - The servo is one stage now and winds up nothing (review finding 32, R32 below), and MP is
       900 um. The search still has no root at tt (doc/attempts/steady_root.md).
     - ``benches/steady.py`` at tt; ``xo32k:spec:swing`` and the rows after it pending
   * - 55
     - Found while the steady bench was built. A new ``.ic`` value needs a reset, which reads the
       kit's models again and took 7 to 9 s, as long as an evaluation.
     - medium
     - Every net is preset by a conductance to its own source that fades within nanoseconds of the
       transient's start, set by ``alter`` without a reset. Each evaluation starts where the last
       one ended, so only the change of the unknowns has to settle.
     - ``tests/test_steady_bench.py`` (stand-in figures by hand)
   * - 56
     - Found while the steady bench was built. The admittance at 522 Hz misjudges nets inside
       loops. The replica servo's RD and PD looked 17 cycles slow at tt, yet lose a 5 mV preset
       within the settling cycles and gave the Jacobian near-empty columns.
     - medium
     - Each candidate is started 5 mV off, and only those that keep half of it stay unknowns.
     - ``benches/steady.py`` (its keeps lines)
   * - 57
     - Found while the steady bench was built. With the holds in place, Sparse 1.3 finds a singular
       matrix at the ss_cold zero-amplitude point, and a reltol of 1e-4 there sends ngspice into its
       slow transient operating point. At ss_cold a reltol of 1e-4 also took over 300 s for 16
       cycles.
     - medium
     - The bench uses KLU and sets the reltol after the operating point. ss_cold runs under
       ngspice's 1e-3, which at tt moved Rnet by 0.5 Rm against 1e-5.
     - ``benches/steady.py`` (its reltol line)
   * - 58
     - Found while the study's Rf deck was redone with the drawn diffusion areas. An operating
       point with 1 mV across Rf reads the inner net only to ngspice's node tolerance, and at
       ss_cold Rf moved from 8.3e13 to 7.1e13 ohm between gmin of 1e-20 and 1e-18, so the gmin test
       failed.
     - medium
     - Fixed. The deck reads Rf from its admittance at 1 mHz, which stays within 0.6 % from gmin
       of 1e-16 to 1e-22 and under tight tolerances: 9.3e13 ohm at ss_cold.
     - ``tests/test_gmin.py``; ``python -m study.tables``, table Slow loops
   * - 59
     - Found while the side run was built. A transient in libngspice 45 that saves the currents of
       two resistors ends in a segmentation fault, while batch ngspice runs the same deck.
     - low
     - Worked round in the side run, which takes a resistor's current from the voltage across its
       copy. xo_top's Rf has no resistor.
     - ``tests/test_steady_bench.py`` (the linear stand-in, whose path across the pins is a
       resistor)
   * - 60
     - Found in the phase test at tt with the side run in place. Copies of Rf driven straight by
       ideal sources stopped the transient where the holds release a 140 mV preset, with a time
       step of 6e-19 s on a follower's branch.
     - medium
     - Fixed. Each copy's net is driven through 1 kohm, which with a few fF lags by picoseconds.
     - ``tests/test_steady_bench.py`` (phase test)
   * - 61
     - Found on the Rf stand-in. The transient's own operating point put XIN and Rf's inner net at
       191 V, another DC solution of a net that only a pseudo-resistor reaches, where ngspice's
       ``op`` gives 150 mV.
     - medium
     - Fixed. The warm-up of a search without a kept start holds every net at the ``op`` levels,
       and the side test starts from them too.
     - ``tests/test_steady_bench.py`` (side run against a full run)
   * - 62
     - Found by the steady search at tt on the first build of the repair. The regulator's filter, a
       pseudo-resistor from XOUT into VF, rectifies a large swing. VF stood 26 mV above XOUT's mean
       at 283 mV of swing, the detector's threshold rose with it, and the swing passed the row.
     - high
     - Fixed. The filter is gone, and the detector's reference device sits on VH, where the balance
       servo holds XOUT's mean.
     - ``benches/steady.py``; ``doc/attempts/steady_root.md``, first attempt
   * - 63
     - Found by the steady search at tt. VCTRL's 16 MIM units against the replica's picoamperes at
       the throttled point make a time constant of about seventy cycles, while at zero amplitude,
       where the search reads its time constants, it is two. With no capacitor on VCTRL or on the
       detector's output DA, both followed each cycle's swing and the search met period-2 states
       at tt and ss_cold.
     - high
     - VCTRL carries no capacitor, and DA integrates the detector's current on 16 MIM units. DA
       rails at zero amplitude, so every node with 1 pF or more is now a candidate whatever its
       time constant there, and the warm-up aims at 180 mV of swing, near the detector's, instead
       of 100 mV. The sort then keeps DA as an unknown at every corner. The search still finds no
       root (doc/attempts/steady_root.md).
     - ``tests/test_steady_math.py`` (a 1.9-cycle node at 0.99 and 1.01 pF); ``benches/steady.py``
   * - 64
     - Found in the op bench at ss_cold after the servo became one stage. The default sparse
       solver spent 50 s factoring the operating point (1581 iterations, 59 s of analysis), and one
       build did not converge at all under gmin 1e-18.
     - medium
     - Fixed. op, zin and power-up run with KLU, as the steady deck already did: 10 s for the same
       point, with BP within 2 mV of the sparse solver's.
     - ``benches/zin.sp`` and ``benches/powerup.sp`` in ``signoff run``; ``benches/op.sp`` through
       ``signoff sim`` outside CI
   * - 65
     - Found while the balance servo was made one stage. An nfet_01v8_lvt of 2/20 um carries 22 %
       more at 1.1 V of Vds than at 0.3 V, so an output mirror on lvt loads held XOUT 9 mV off
       VCORE/2 at ss_cold. The standard-threshold device still gains 9 % over the same range.
     - medium
     - The loads are nfet_01v8 of 2/20 um, and the mirror that feeds the pFET diode has a cascode
       gated by the tail. The mirror onto BP has none, so BP's own level moves the trip point:
       XOUT sits 1.2, -2.7 and 4.7 mV off VCORE/2 at zero amplitude at tt, ss_cold and ff_hot.
     - ``benches/op.sp`` (trip_error_mv), run by ``signoff sim signoff/xo32k.toml op --schematic``
       outside CI
   * - 66
     - Found in the ``.ci/run`` of bd33e85. The gm bench prints no figure at ff_hot. It holds VCORE
       and BN at VDD and bisects BP's source up to VDD18 to bring XOUT to VDD/2, and with MP at
       900 um that range no longer reaches. It read 1.069 there with MP at 300 um.
     - medium
     - None in this change. The gm bench at the root (the next issue on the boost) holds the root's
       own VCORE and bulk levels instead.
     - ``benches/gm.sp`` at ff_hot in ``signoff run``; ``xo32k:spec:gm_boost`` pending
   * - 67
     - Found in a power-up transient of 70eb993 at tt (``study/powerup_tran.sp``). After PG, XOUT
       rose faster than VH, the detector tripped, and DA fell from 0.84 V to 47 mV. That throttled
       the header, VCORE fell back from 77 mV to about 1 mV, and with VCORE low the detector's
       reference side carried nothing, so DA stayed low. Only leakage into DA restarted the core,
       about 25 ms later.
     - high
     - MGDH holds DA at VDD18 from VDD18's ramp until the XIN preset's delay after PG has run out,
       so the header passes the start-up current while VH and BP rise.
     - ``study/powerup_tran.sp`` at tt, ss_cold and ff_hot through ``signoff sim``, outside CI
       (doc/startup.md)
   * - 68
     - Found in the same runs. Before PG, VDD18's ramp pumps VH through the servo pair's gate to
       195 mV at ss_cold with VCORE at 13 mV, and with 2/20 um diodes VH then settled with a time
       constant of about 70 ms, so the balance servo's reference lagged the core by hundreds of
       milliseconds.
     - medium
     - VH's diodes are 8/5 um, four fingers each, the same area for the same matching and 16 times
       the W/L. VH settles with about 16 ms at ss_cold. The divider now draws 0.26 nA at tt and
       13.8 nA at ff_hot from VCORE, against 0.023 and 1.23 nA before.
     - ``study/powerup_tran.sp`` at ss_cold; ``benches/op.sp``
   * - 69
     - Found in the same runs on a531754. The XIN preset opens 29 ms after PG at ss_cold, before VH
       and BP have settled, and leaves XIN 4.5 mV above its zero-amplitude level with BP at
       43 mV instead of 80 mV.
     - medium
     - None in this change. See doc/startup.md for what it costs the start-up.
     - ``study/powerup_tran.sp`` and ``benches/envelope.py --powerup`` at ss_cold, outside CI;
       ``miss:xin_preset_ss_cold`` in ``signoff/pending``
   * - 70
     - Found in the 40-sample zin run at ss_cold on a531754. With the XIN preset switch in place,
       Newton needed more than its default 100 iterations for the operating point at ss_cold,
       and once gmin and source stepping failed, ngspice's transient fallback landed with PG low
       and the switch closed. 25 of 40 samples gave no value, and the steady bench's start took
       about 15 minutes.
     - high
     - Every bench and the steady search run their operating point with itl1 at 1000. A plain
       op at ss_cold then converges in 9.6 s with PG at VDD18.
     - the zin bench at ss_cold with 40 samples (doc/startup.md); the steady bench at ss_cold in
       ``signoff run``
   * - 71
     - The zin bench at ss_cold with VDD at 0.25 V misses rneg_ratio 5. The header is fully on
       there, so the core sets its own current.
     - medium
     - None in this change. The block still starts.
     - ``miss:crossing_ss_cold_0v25`` in ``signoff/pending``

Third and fourth reviews
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R32
     - The balance servo ran out of range at the steady swing: with MP at 300 um BP reached VSS at
       tt once XOUT swung about 100 mV, and the servo's second stage wound up (our case 54).
     - high
     - The servo is one transconductance stage onto BP, so BP is its only high-impedance node and
       it saturates at a rail without winding up. MP is 900 um. At zero amplitude BP sits at
       0.765, 0.080 and 1.809 V at tt, ss_cold and ff_hot. Whether it keeps 100 mV of range at the
       steady point is not known while the search has no root (doc/attempts/steady_root.md).
     - ``benches/op.sp`` (bp, trip_error_mv) through ``signoff sim``; ``benches/steady.py`` at every
       corner in ``signoff run``
   * - R37
     - No width of MP gives the n-well the span that the skewed corners need.
     - high
     - The single-stage servo saturates without winding up, as the plan asks. At zero amplitude BP
       rails at sf_cold (9 mV, XOUT 41 mV under VCORE/2) and at fs_hot (1.96 V, XOUT 42 mV over),
       and no steady search finds a root at any skewed corner, so swing, line and loop_damping
       have no figure there; rneg_ratio is met at all four (7.6 to 9.8). A coarse trim of MP
       reaches fs_hot with segments of 60, 210 and 600 um over a fixed 30 um, and cannot reach
       sf_cold, which would need MP 18 to 52 times wider. Not built; each skewed corner is a
       listed miss.
     - ``signoff sim`` of op, zin, gm, powerup, steady and line on a copy of the configuration
       with four scratch corners, on 70eb993 (doc/skewed_corners.md); ``miss:skew_*`` in
       ``signoff/pending``
   * - R36
     - The start-up margin at ss_cold did not survive mismatch: a draw at seed 20261223 put 16 of
       40 samples below rneg_ratio 5 (least 4.61), and our own draw 12 of 40 (case 46).
     - medium
     - The regulator's repair raised the ss_cold margin (the BN pull forward-biases MN to 0.38 V,
       and the core takes 65 nA). On 1ef3318 every sample at ss_cold lies above 5 in both draws:
       least 7.57 of 40 at the project's seed and 6.79 of 40 at seed 20261223, around a nominal
       8.28. Adding devices reorders the draw, so the project's seed gives other samples than on
       adfe166 (least 6.12 there). No miss is listed.
     - ``signoff sim signoff/xo32k.toml zin --schematic --corner ss_cold``, with and without
       ``--seed 20261223``, outside CI (doc/startup.md)
   * - R39
     - Counted on both rails the tt current row fails without the BN throttle, and the replica
       servo's fixed sink of four units costs VDD18 whatever the throttle.
     - high
     - The detector starves the replica's reference sink, so the servo draws twice the replica's
       current from VDD18 and no more. BN is pulled from VDD18 by a quarter of the replica's current
       against a tenth of a bias unit, so the throttled header takes BN to VSS. The current by
       consumer at tt is in doc/regulator.md.
     - ``python -m study.consumers tt``; ``benches/steady.py`` at tt
   * - R33
     - XIN's DC current at ss_cold is femtoamperes, because Rf with its drawn diffusion areas is
       far above the study's figure, so the search could not move XIN on it and stopped while
       XIN still drifted.
     - high
     - The search takes XIN's residual, and that of Rf's inner net, from a side run: copies of Rf's
       devices in the same transient, driven through followers by XIN, XOUT and the inner net, one
       copy as it is and one with each of XIN and the inner net 1 mV up. Their DC currents in each
       measured cycle give the offset at which XIN would carry none, and that offset in mV is the
       residual. The study reads Rf with the drawn areas: 9.3e13 ohm at ss_cold, a lag of 981 s
       against 10.5 pF.
     - ``tests/test_steady_bench.py`` (side run against a 300-cycle run of
       ``tests/cases/steady_rf_standin.spice``, whose unequal devices rest XIN 9.7 mV above XOUT's
       mean); ``tests/test_side.py``; ``python -m study.tables``, table Slow loops; the steady
       bench at ss_cold
   * - R34, R38
     - The search stopped short of a root on columns judged against noise that the base and the
       stepped run share, and XIN's 3 mV step moved XOUT by 70 to 190 mV.
     - high
     - Each column is judged against the noise of the cycle-by-cycle difference of the base and
       stepped runs. The absolute error of each residual, from a sine start at the search's first
       point, enters the convergence test, and each printed figure carries its change to the root
       found again from a sine start. XIN's step is 3 mV over the inverter's gain at 522 Hz.
     - ``tests/test_steady_math.py`` (a common error larger than the columns still converges; a
       column at 0.99 and 1.01 of three times the difference noise); the steady bench at tt
   * - R35
     - i_total_na counted I(VDD) alone, about 13 % low at ff_hot.
     - high
     - Fixed. The steady bench prints I(VDD) plus I(VDD18) as i_total_na, with i_vdd_na and
       i_vdd18_na beside it.
     - ``tests/test_steady_bench.py`` (100 nA and 30 nA on the two rails of the linear stand-in
       give 130 nA); the steady bench
   * - R40
     - The CI budget fails before extraction.
     - high
     - Each search starts from a start kept for its corner in ``tests/cases``, written by
       ``python -m dromo.kept``. The line bench searches at 0.25 V and 0.5 V only. A search first
       runs Im at 20 times or a twentieth of its start and stops without a figure if Rnet keeps its
       sign. The power-up bench is an operating point with VDD18 at 0, plus a 10-cycle ramp at
       the hot corner. One steady evaluation with xo_core and xo_regulator extracted was timed.
     - ``doc/ci_time.md``
   * - R41
     - The oscillator waits for Rf after power-up: XIN's DC level settles with about 13 minutes at
       ss_cold, and the envelope bench hid it by starting XIN at its operating point.
     - high
     - A switch from XIN to XOUT, closed from VDD18's ramp until PGS falls a second delay after PG
       (24 to 39 ms after VDD18 starts), presets XIN at the trip point. The same signal holds DA at
       VDD18 so that the detector cannot throttle the header while VH and BP rise (our case 67),
       and VH's diodes are faster (case 68). At tt and ff_hot the power-up now ends within
       0.3 mV of the zero-amplitude point on every slow node; at ss_cold XIN is still left 4.5 mV
       high (case 69). The start-up times are in doc/startup.md.
     - ``study/powerup_tran.sp`` and ``benches/envelope.py --powerup`` at tt, ss_cold and ff_hot,
       outside CI (doc/startup.md); ``tests/test_side.py`` (the switch in XIN's DC path)
