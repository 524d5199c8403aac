# Offset spread at the slow corner

Once the offset bench wired the OTA inputs as the core does, 37 of 40 seeds at the slow corner fell within 2 degrees, against the 38 that the row needs. The signed null had a mean of -0.62 deg and a sigma of 0.98 deg. At that corner the folding sinks carried 4.4 uA in weak inversion with a gm near 101 uS, while the degeneration held the pair's Gm near 19 uS. The sinks' threshold mismatch (0.58 mV for a pair of 68 um2) was therefore multiplied by five, to about 2.9 mV at the input, against 0.49 mV from the input pair.

Fix: the input degeneration was removed, which brings the sinks' gain down to about three times their mismatch, and the sinks were doubled to 135 um2. The OTA bias was then lowered to 0.75 of its first value, to keep the loop's crossover where it was, which leaves that ratio unchanged. The loop filter described in the note on step overshoot at the slow corner takes over the degeneration's part in the loop's phase margin.

The spread was then split by running the offset bench at the slow corner with 40 seeds, once with mismatch on the detector alone and once on the OTA alone (the other blocks' devices were given no mismatch). The table below gives the signed null of each run on the schematics.

| Mismatch on | Mean | Sigma |
|---|---|---|
| detector alone | -0.36 deg | 0.17 deg |
| OTA alone | -0.40 deg | 0.39 deg |
| every block | -0.44 deg | 0.44 deg |

Most of the mean is the detector's systematic null, near -0.32 deg with no mismatch at all, and most of the spread is the OTA's. The detector's four 1/0.15 switches have a threshold sigma near 8.7 mV each, and together they move the null by only 0.17 deg (sigma). With the OTA extracted, where every finger draws its own mismatch, the same bench gives a mean of -0.36 deg and a sigma of 0.53 deg, and all 40 seeds fall within 2 degrees.
