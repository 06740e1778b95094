Design review table
===================

Three reviewers read the plan of xo32k before any design work and reported eleven faults. This
table keeps each one in our own words, with what we did about it and what now covers it.
Cases that we found ourselves follow from number 12. An
entry of "not built yet" means that no test or run covers the case today, and the matching
row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The bulk feedback only scales gds by (1 - L), so with gm/gds near 16.5 at 0.3 V the
       boost stays under about 1.07 while L is below 1. The paper's equation (1) and the
       admittance form part ways once L exceeds about 0.2.
     - high
     - The gm bench measures Gm,eq of xo_core against xo_core_plain at the same DC point.
       At the start-up point the boost is 1.059 at tt, 1.075 at ss_cold and 1.44 at ff_hot
       (``doc/gm_bench.md``). The steady operating point, the loop gain and the check of
       equation (1) come with the sizing study. ``spec:gm_boost`` stays pending.
     - ``benches/gm.sp`` at all three corners on the extracted netlists, in
       ``signoff run``; the study and the sizing tests are not built yet
   * - 2
     - A cross-coupled level shifter with 0 to 0.3 V gates never flips, and weak pull-ups
       give unequal edges.
     - high
     - Two current-limited shifters, one per phase, into an SR latch on VDD18.
     - not built yet
   * - 3
     - The regulator's filter settles in seconds, so a steady bench that waits for it reads
       an unthrottled core.
     - high
     - A two-variable search on Im and VCTRL, preset on labelled nets.
     - not built yet
   * - 4
     - A 256-cycle crystal transient moves the envelope by under 2 %, so it cannot check
       the swing.
     - medium
     - Presets at 0.7, 1.0 and 1.4 times the steady amplitude, judged by the envelope's
       growth rate.
     - not built yet
   * - 5
     - Forward body bias through a pseudo-resistor collapses, and at ff_hot the forward
       junction conductance swamps w C2.
     - medium
     - The bulks of MP and MN are ports of xo_core, so the bias network stays outside the
       cell until the study picks floating bulks or a pull of about 1 GOhm. The gm bench
       pulls both cells' bulks through 1 GOhm toward the opposite rails.
     - the gm bench (same pull on both cells); the op bench and the study are not built yet
   * - 6
     - At ss_cold the cell does not start (rneg_ratio 0.28 at 0.3 V), so swing, duty cycle
       and line sensitivity fail there too.
     - high
     - None yet. The rows at ss_cold go through three recorded attempts, and the study
       finds the lowest VDD at which ss_cold meets each row.
     - the gm bench prints Gm,eq at ss_cold; zin, steady, line and the study are not
       built yet
   * - 7
     - mn_quarter_width and c1_open cannot be caught while rneg_ratio fails at ss_cold and
       gm_boost fails everywhere.
     - high for the flow
     - Each fault is planted with the part that it tests and listed as pending while its
       row is unmet. The design is never weakened to catch it. c1_open is planted with
       xo_core and stands as ``xo32k:faults:c1_open``.
     - ``tests/faults/c1_open.patch`` in ``signoff run`` (reported as unable to catch);
       mn_quarter_width is not planted yet
   * - 8
     - The Gm needed at ss_cold was taken from the tt load. The larger MIM and MN's gate
       raise C to about 13.4 pF, so a ratio of 5 needs 1.92 uS.
     - medium
     - The load per pin is to be computed per corner from the MIM and the devices.
     - ``doc/sizing.md`` (hand calculation); the sizing code is not built yet
   * - 9
     - Gm,eq taken as Rneg w^2 C^2 fails at ff_hot, where gds exceeds w C.
     - medium
     - Gm,eq is read from the admittances at 32.768 kHz. With port currents into the cell it
       is Re y21 - Re y22, which is the plan's "transconductance less output conductance";
       the plan's written form -Re y21 - Re y22 has the opposite sign on y21.
     - ``benches/gm.sp``; ``tests/test_gm_bench.py`` holds the bench's formula to a hand
       calculation on a linear stand-in
   * - 10
     - At ff_hot the full-on cell overshoots the C0-limited optimum near 27 uS, and
       rneg_ratio falls to 4.3.
     - medium
     - The regulator's header is to cap the start-up Gm at ff_hot.
     - not built yet
   * - 11
     - The device table understated pfet_01v8_lvt at 0.15 V and ff_hot (27 against
       190 nA/um).
     - low
     - The table in the plan was corrected.
     - the device tables of the sizing study are not built yet
   * - 12
     - Found while sizing xo_core. Below the FB pole the feedback inverter has its full
       intrinsic gain, and above the bulk pull's high-pass corner the bulks follow FB, so
       between the two the bulk loop is positive feedback with a gain far above 1. After a
       1.7 mV kick on XOUT the schematic relaxes over 161 mV at tt and 189 mV at ff, where
       xo_core_plain settles to within 0.01 mV.
     - high
     - None yet. The loop gain must stay below 1 at every frequency, not only at
       32.768 kHz, which bounds the bulk pull and the feedback inverter together. The sizing
       study chooses them.
     - ``tests/test_settle.py`` (listed as ``miss:xo_core_settles``)
