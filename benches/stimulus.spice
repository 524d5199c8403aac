* ----------------------------------------------------------------------------
* stimulus.spice  Supply, LO, reference and clock sources of the loop
* ----------------------------------------------------------------------------
.param ref_phase = 140
.param fc = 0.9g

* ---------------------------------------------------------------- supply
VDD    vdd 0 {vdd}

* ---------------------------------------------------------------- quadrature LO, 0.4 V peak
VLOIP  loip_s 0 sin(0 0.4 {fc} 0 0 90)
VLOIN  loin_s 0 sin(0 0.4 {fc} 0 0 270)
VLOQP  loqp_s 0 sin(0 0.4 {fc} 0 0 0)
VLOQN  loqn_s 0 sin(0 0.4 {fc} 0 0 180)
RLOIP  loip_s loi_p 50
RLOIN  loin_s loi_n 50
RLOQP  loqp_s loq_p 50
RLOQN  loqn_s loq_n 50

* ---------------------------------------------------------------- reference LO, rail to rail
VREFP  refp_s 0 sin({vdd/2} {vdd/2} {fc} 0 0 {ref_phase})
VREFN  refn_s 0 sin({vdd/2} {vdd/2} {fc} 0 0 {ref_phase + 180})
RREFP  refp_s ref_p 50
RREFN  refn_s ref_n 50

* ---------------------------------------------------------------- clock, reset, start
VCLK   clk_s 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
VRST   rst_s 0 pwl(0 0 30n 0 30.5n {vdd})
VCAL   cal_s 0 pwl(0 0 42n 0 42.5n {vdd})
RCLK   clk_s clk 50
RRST   rst_s rst_n 50
RCAL   cal_s cal_start 50

