* ----------------------------------------------------------------------------
* pa_model.spice  Bench model of the polar PA and its feedback path
* ----------------------------------------------------------------------------
* Behavioural on purpose: this is the bench's PA, not part of the IP.
.subckt pa_model IN_P IN_N B0 B1 B2 STEP FB wide=0

* ---------------------------------------------------------------- input load
CINP  IN_P 0  200f
CINN  IN_N 0  200f

* ---------------------------------------------------------------- limiter and tank
* Q of 3 at 0.9 GHz: L 1 nH, C 31.27 pF, R 16.96 ohm. The limiter's knee is
* 100 mV wide, so its edges span a few time steps. A sharper knee puts each
* edge anywhere inside one 40 ps step, and the tank turns that into a phase
* error of about 1 degree that beats with the time grid.
BLIM  0    tank  I = 46m * tanh((V(IN_P) - V(IN_N)) / 100m)
RTANK tank 0     16.96
CTANK tank 0     31.27p
LTANK tank lsns  1n
VLSNS lsns 0     0

* ---------------------------------------------------------------- code decode
XCODE  B0 B1 B2 STEP phi amp pa_code wide={wide}

* ---------------------------------------------------------------- rotation
* tank voltage V cos(wt) and w L i_L = V sin(wt) combine to amp cos(wt + phi)
.param tank_peak = 0.9927
BOUT  pa   0  V = V(amp) / {tank_peak} * (cos(V(phi) * pi / 180) * V(tank)
+                 - sin(V(phi) * pi / 180) * 5.6549 * I(VLSNS))
ROUT  pa   pao  50
COUT  pao  FB   100p
.ends

* ----------------------------------------------------------------------------
* Code decode: phase (deg) and amplitude (V) of each code
* ----------------------------------------------------------------------------
* Shared with the loop model, so the model and the transistors solve the
* same case. With wide=1 the codes span 40 deg about the same centre, the
* widest PA that the IP supports.
.subckt pa_code B0 B1 B2 STEP PHASE AMP wide=0
BCODE code 0 V = 0.5 * (1 + tanh((V(B0) - {vdd/2}) / 50m))
+              + 1.0 * (1 + tanh((V(B1) - {vdd/2}) / 50m))
+              + 2.0 * (1 + tanh((V(B2) - {vdd/2}) / 50m))
BPHI  PHASE 0 V = (1 - {wide}) * pwl(V(code), 0,-20, 1,-15, 2,-11, 3,-8, 4,-5, 5,-3, 6,-1, 7,0)
+              + {wide} * pwl(V(code), 0,-30, 1,-21, 2,-13, 3,-6, 4,0, 5,4, 6,7, 7,10) + 30 * V(STEP)
BAMP  AMP  0 V = 60m * (V(code) + 1)
.ends
