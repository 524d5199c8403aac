* ----------------------------------------------------------------------------
* storage_sense.sp  Charge the first sense takes from an entry
* ----------------------------------------------------------------------------
* The follower starts cold, with every sense switch open since the
* operating point and every entry at its rest level. Entry 3 is a capacitor
* of the fitted entry size, brought to the level by a source that is
* disconnected at 10 ns. SENSE3 and PRECHARGE then rise at edge_time and
* fall 40 ns later, as in a precharge cycle pair.
* ---------------------------------------------------------------- supply and bias
VDD    vdd 0 {vdd}
XBIAS  vdd 0 vref vcm vlob ibota ibps ibcml vpre bias
RPS    ibps  0 60k
RCML   ibcml 0 60k
XOTA   vcm vcm ctrl 0 ibota vdd 0 ota
RCTRL  ctrl 0 1g

* ---------------------------------------------------------------- entries at rest, entry 3 brought to the level
VREST  rest 0 {rest}
VE3    e3_s 0 pwl(0 {rest} 2n {rest} 6n {level})
SE3    e3_s entry3 gate 0 connect
VGATE  gate 0 pwl(0 1 10n 1 10.2n 0)
.model connect sw vt=0.5 vh=0.01 ron=1 roff=1e15
CE3    entry3 0 {entry}

* ---------------------------------------------------------------- sense and precharge
VSNS   sns_s 0 pwl(0 0 {edge_time} 0 {edge_time+150p} {vdd} {edge_time+40n} {vdd} {edge_time+40.15n} 0)
RSNS   sns_s sense3    50
RPCH   sns_s precharge 50
CLOAD  bus 0 {load}
RBUS   bus rest 100meg
XPRE   rest rest rest entry3 rest rest rest rest 0 0 0 sense3 0 0 0 0 precharge bus ibota vdd 0 precharge

.control
option klu reltol=1e-4
save v(entry3) v(bus) v(xpre.sense) v(xbias.ns)
tran 20p 120n
write storage_sense.raw
.endc
