# Step overshoot at the slow corner

Once VCM and the preset level were buffered, the 30 degree step at the slow corner overshot by 20.5%, against 11.5% in the run before the change and a limit of 20%. The typical and fast corners give 12.6% and 7.1%. At the slow corner the shifter slope is highest (555 deg/V) while the OTA's mirror pole and the detector's hold pole are lowest, so the loop has the least phase margin there, and the OTA slews for about 45 ns of the step.

Fix: not found yet. Lowering Gm further costs offset yield, which stands at 38 of 40 seeds at the same corner. Attempt 1 is this record; the rows lock_overshoot and loop_stability stay in signoff/pending with 20.5% until the loop's poles are moved.
