# Steady root at tt, ss_cold and ff_hot

The steady search must find the slow state at which Rnet and every slow node's DC-path current
are zero, at each locked corner, so that swing_mvpp, i_total_na, line_ppm_v and loop_damping are
measured on the schematic of xo_top. Before this repair it had a root at ff_hot only (doc/steady.md).
Every attempt below keeps the repair's base: MP at 900 um in three rows, the balance servo as one
transconductance stage onto BP, and the replica servo's reference starved by the detector instead
of opposed by it (doc/regulator.md).

## Attempt 1: the detector's reference on the filter node VF

- **Tried.** The base with the BN pull as half the replica's current, mirrored by a pFET pair
  onto BN from the switched VDD against a tenth of a bias unit, the detector's reference device on
  VF (XOUT through a pseudo-resistor into 16 MIM units), and 16 MIM units on VCTRL.
- **Figures reached.** No corner has a root within 24 evaluations. At tt the last run had Im
  557 nA, 282.8 mV of swing and Rnet -0.356 Rm, with VF at 146.9 mV against XOUT's mean of
  121.1 mV and VCTRL at 295 mV, so the header was hardly throttled. ss_cold ended at 479 nA and
  264.4 mV (Rnet -1.24 Rm) and ff_hot at 451 nA and 259.9 mV (Rnet -0.578 Rm).
- **Run.** `signoff sim signoff/xo32k.toml steady --schematic --corner NAME`, each corner from the
  kept start of 6567ce0, on the working tree of this change.
- **Why it falls short.** The pseudo-resistor rectifies the swing, so VF rises with it and the
  detector's threshold rises too. The swing ran past the row before the detector tripped.

## Attempt 2: the reference on VH

- **Tried.** Attempt 1 with the filter removed and the reference device on VH, where the balance
  servo holds XOUT's mean.
- **Figures reached.** No root. tt ended at its 24 evaluations at Im 780 nA with 232.5 mV of
  swing and Rnet +0.87 Rm, VCTRL 383 mV and DA 112 mV. ss_cold stopped when no step along
  Newton's direction lowered the residuals, at 267 nA, 207.3 mV and Rnet -3.07 Rm, with XIN's
  mean at 174.8 mV against XOUT's 90.5 mV. ff_hot ended at 439 nA, 259.6 mV and -0.657 Rm.
- **Run.** As attempt 1.
- **Why it falls short.** The detector now trips, but the loop's slow nodes are not the search's
  unknowns. VCTRL's 16 units against the replica's picoamperes at the throttled point make a
  time constant of about seventy cycles, and the detector's output DA integrates with
  picoamperes at tt. Both read under two cycles at zero amplitude, where DA rails and the
  replica carries nanoamperes, so the plan lets them settle within a run, which they cannot.
  The zin bench also showed that the BN pull from VDD could not pass its current at ss_cold,
  where rneg_ratio fell to 4.53.

## Attempt 3: BN pulled from VDD18, no capacitor on VCTRL or DA

- **Tried.** The BN pull became a quarter of the replica's current mirrored from VDD18
  (rneg_ratio at ss_cold rose to 8.27). VCTRL's capacitor was moved to DA, where the plan still
  read DA as fast, and then removed. The search then started from the zero-amplitude point
  (`python -m dromo.kept NAME --fresh`).
- **Figures reached.** tt stopped at Im 178 nA in a period-2 state, XOUT swinging 195 and 239 mV
  in turn, after 33 runs. ss_cold stopped the same way at 738 nA (191 and 304 mV) after 37 runs.
  ff_hot stopped after 17 runs when no step lowered the residuals, with Rnet -0.325 Rm (noise
  0.0017) and BP's current +11.06 pA left.
- **Run.** `python -m dromo.kept NAME --fresh` at each corner on the working tree of this change.
- **Why it falls short.** With no capacitor, DA and the header follow each cycle's swing, which is
  the period-2 state that VCTRL's capacitor was first added against.

## Attempt 4: DA as the loop's integrator

- **Tried.** Attempt 3 with 16 MIM units on DA, so that DA is the loop's one slow node. The search
  takes every node of 1 pF or more as a candidate whatever its time constant at zero amplitude,
  and its warm-up aims at 180 mV of swing, near the detector's, instead of 100 mV.
- **Figures reached.** The sort now keeps DA as an unknown at every corner (0.79, 0.94 and 0.60 of
  a 5 mV preset at tt, ss_cold and ff_hot). No corner has a root. tt stopped after 24 runs when
  no step lowered the residuals: Rnet -2.41 Rm at Im 174 nA and 171 mV of swing, XIN 86.6 mV from
  its rest, BP's current -568 pA and DA's -67 pA, with DA still at 1.79 V, so the detector had not
  tripped. ss_cold ran its 24 evaluations to Im 530 nA, 212 mV and Rnet -0.10 Rm, with the side run
  putting XIN's rest 340 mV below its mean, far outside a linear step. ff_hot ran its 24 to 172 nA,
  198 mV and Rnet -3.81 Rm, DA's current -3.0 nA at 1.59 V.
- **Run.** `python -m dromo.kept NAME --fresh` at each corner on the working tree of this change.
  The kept starts in `tests/cases` were written again by the same command on the commit that
  holds this note.
- **Why it falls short.** The loop is now well posed, but the search starts far from the
  balance: below the detector's threshold at tt and ff_hot, where DA sits at its rail and its
  column carries little, and with BP's residual of hundreds of picoamperes. From there the Newton
  steps do not bring DA into its range within 24 evaluations.

## Next attempt

A start near the balance is the missing piece. The envelope bench integrates the same slow state
from start-up to rest and can write a kept start at each corner from its end, outside CI, after
which the search only has to polish it. The alternative in the circuit is a detector whose output
is proportional rather than integrating, but its start-up current must then not depend on the
detector's own current, which spreads by 20 times over the corners at VH.
