# gm_boost

The row asks for Gm,eq of xo_core at least 1.2 times that of xo_core_plain at every corner.

## Attempt 1: the plan's cell with the loop gain below 1

- **Tried.** The 4T-2C cell of the reference paper (An 80 mV 0.54 nW, 32 kHz Crystal
  Oscillator Using Capacitive Positive Feedback, section III.A) at the study's sizes, with the
  feedback inverter's in-phase gain Af held at the value that keeps L = Af gmb/gds below 1 at
  every start-up and throttled point from VCORE 0.12 to 0.5 V at the three corners.
- **Figure reached.** The largest gmb/gds over those points is 5.49 (ss_cold, VCORE 0.5 V),
  so Af may be at most 0.182. At the throttled points of VCORE 0.12 and 0.15 V gm/gds lies
  between 4 and 7, so the boost there is 1.042 to 1.056. Reaching 1.2 would need an in-phase
  Af of 0.65 to 0.86 at those points. The gm bench reads 1.07 to 1.15 on the schematic at the start-up point (1.117 at tt, 1.154 at ss_cold, 1.074 at ff_hot), but
  that comes from XIN reaching the bulks through the gate-to-bulk capacitance and not from
  the feedback, whose in-phase part is degenerative at 32.768 kHz.
- **Run.** `python -m study.tables`, table "Boost and loop gain" of `doc/study_tables.md`,
  on the commit that the table names. The gm bench figure is from
  `signoff sim signoff/xo32k.toml gm --schematic` at each corner on commit 60c7c36. After
  extraction `signoff run signoff/xo32k.toml` on the same commit read 1.104 at tt, 1.138 at
  ss_cold and 1.069 at ff_hot.

The spread of gmb/gds is the obstacle. It grows with Vds, so the start-up points and the
0.5 V supply set the bound on Af, while the boost is wanted at the throttled points where
gm/gds is low. A second attempt needs an Af that falls as VCORE rises, or a bulk drive that
has no local loop at all, such as C1 and C2 coupled from XIN instead of from FB. Neither has
been run on these sizes.
