# Precharge follower: sense charge and low-end offset

The precharge bench (benches/precharge.sp at the typical corner, the follower a schematic, the OTA and the array extracted) precharges the bus from entry 0 to entry 7 and back across the whole write window, 0.30 V to 0.75 V, and reads the bus against the entry at release and the entry's step when its select closes. The sizings below were run on the way to the one in cells/precharge.spice.

| Sizing | Entry lost to the sense node | Bus less entry at release, 0.75 V / 0.30 V | Entry step at the select | Precharge settling |
|---|---|---|---|---|
| pair W=8 L=1 in a well at VDD, 10 uA tail, mirror nfet_01v8 W=2 L=1 | 3.2 mV from a sense node at 0 V (about 9 fF) | -0.7 mV / not run | -0.4 mV | 20 ns |
| pair in a well on its tail | 1.5 mV | -4.7 mV / +13.2 mV | -2.1 mV / -0.5 mV | 24 ns / 29 ns |
| 20 uA tail, mirror nfet_01v8_lvt W=4 L=1 | | -8.2 mV / +6.8 mV | -0.6 mV / +0.8 mV | 15 ns / 17 ns |
| pair and mirror at L=2 | | -5.6 mV / +3.9 mV | -0.4 mV / +0.5 mV | 16 ns / 21 ns |
| wide-swing cascode on the mirror, pair W=24 L=2, dummy on the drive switch | | -1.7 mV / +2.6 mV | -0.1 mV / +0.3 mV | 13 ns / 16 ns |

The first cause was the input pair's gate-to-body capacitance. At 5 uA per side the lvt pair is in weak inversion, where that capacitance is a quarter of the gate oxide, and with the well at VDD it is not bootstrapped by the follower. Each newly sensed entry gave it about 9 fF of charge. Fix: the pair sits in its own well tied to the tail, so the gate, source and body move together.

The second cause was headroom at the bottom of the window. With the input at 0.30 V the pair's sources sit near 0.8 V while the NMOS mirror holds its drains near 0.65 V, so the input device left saturation and the follower's gain fell until the bus stayed 13 mV above the entry. Fix: an lvt mirror, which lowers the drains by about 0.15 V, and a 20 uA tail, which also halves the precharge time.

The third cause was the mirror itself. Its diode drain sits at a fixed level while the output drain follows the entry, so the mirror's error changed by about 25 mV/V across the window whatever the lengths (DC sweeps of the follower alone at tt, slow and fast, pair L from 1 to 8 um). Fix: a wide-swing cascode on the mirror, whose gates sit one overdrive above the cascodes' own, so both bottom drains stay at one voltage. The error is then within 1.4 mV from 0.40 V to 0.65 V at every corner and within 3.3 mV at 0.30 V (5.6 mV at fast). The drive switch also left 0.7 fC of its channel on the floating bus at release, 2.8 mV on CTRL, and a half-size dummy on an inverted gate takes it back.

The follower was later moved from the bus to CTRL and its tail raised to 40 uA, with the mirror widened to keep its current density, as the design note on the settling after a code change describes. The offset that remains is a gain error that changes sign near the window centre. It is the same at every visit of an entry, whatever code came before, so it adds a fixed step to the entry's held window and no history term. Every step run shows no overshoot, because the follower has one high-impedance node and its load is the dominant pole.

The follower's sense switches also leak from every held entry. The droop bench now holds each entry with an off sense switch to a node at the other window end, and its figure at the fast corner went from 0.0874 deg to 0.0917 deg in 20 us. MAX_AGE_CYCLES was set from that figure.
