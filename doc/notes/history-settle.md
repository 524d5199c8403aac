# Settling after a code change on the wide PA

The history bench (benches/history.sp, typical corner, OTA and array extracted) measures, for every visit that follows a code change, the time from the CODE edge until the FB phase stays within 1 deg of what the visit holds before OTA_EN rises. The precharge moves the bus within about 13 ns of the edge, so the figure is meant to show that the correction arrives with the PA's own step (row history_settle, 20 ns). The runs below were made on the way.

| Run | Longest settling | Set by |
|---|---|---|
| first follower (5-transistor, 10 uA, pair in a well at VDD) | 122.2 ns | the lock of code 7, whose last CODE edge is in its own preset 140 ns earlier |
| the same, only visits with their own CODE edge | 64.4 ns | code 0 revisited: the bus sat 1.4 deg off the entry's phase until the select, from the follower's offset (3 mV) and the release charge (2.8 mV on CTRL) |
| cascoded mirror, 20 uA, dummy on the drive switch | 63.3 ns | code 0 revisited: the select edge dips the phase by 0.8 deg for about 3 ns, on top of a 0.15 deg precharge error |
| 0.2 pF on CTRL, follower on the bus | 28.9 ns | the follower charging CTRL through the 8 kOhm filter |
| 0.2 pF on CTRL, follower on CTRL, 40 uA tail (kept) | 18.9 ns at tt, 16.7 ns at fast, 66.7 ns at slow (CI run of fc923e1) | at slow, code 0 revisited: a select dip of 0.8 deg on a 0.45 deg precharge error |

The first cause was in the measure. The lock of code 7 follows its own preset with no change of code, so it has no CODE edge of its own. A visit is now judged only when a CODE edge lies within 100 ns before its select.

The second was the follower. Its simple NMOS mirror had one drain on a fixed diode and the other on the output, which follows the entry across the window, so the mirror's error changed with the entry (about 25 mV/V) and the bus stayed 2 mV to 3 mV from the entry near code 0's level. The release also left 0.7 fC of the drive switch's channel on the floating bus. Fix: a wide-swing cascode on the mirror, which holds both bottom drains at the same voltage (error within 1.4 mV from 0.40 V to 0.65 V at every corner in a DC sweep), and a half-size dummy on the drive switch driven from an inverter, which took the release step from 2.8 mV to 0.6 mV on CTRL.

The third is the storage switch itself. When a select closes, its 10/0.5 switch fills its channel from the bus before the 2 pF entry can supply it, and the bus dummy gives its own charge back only after the switch is on. CTRL dips for about a nanosecond and the shifter turns that into a phase dip of 0.6 deg to 0.8 deg, which no precharge can remove because the bus is already at the entry's level. A 0.2 pF capacitor on CTRL, behind the 8 kOhm filter, smooths the dip to about 0.5 deg at tt. It also slowed the precharge, because the follower then charged CTRL through the filter, so the follower now drives CTRL itself and the bus follows through the filter, and its tail went to 40 uA. The step bench at slow gives 10.9% overshoot and 231 ns lock with the capacitor (12.1% and 218 ns without).

Fix: not found at the slow corner. The row stands in the pending list with its best figure. The next step is at the source, in the storage array: a select driver that closes the switch more slowly, or a bus dummy that releases its charge as the switch fills, both of which change the drawn array.
