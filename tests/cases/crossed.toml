# ----------------------------------------------------------------------------
# crossed.toml  Short benches at the crossed corners
# ----------------------------------------------------------------------------
# No locked limits file is included, because it would add the locked corners.
# Rows carry the limits of signoff/wanlock.toml at every crossing.
kind = "models"
kit  = "sky130"

[models]
no_liberty = "an analog calibration loop with no timing arcs; these rows judge the transistor circuit at crossed corners"

[spice]
init = ["set num_threads=1"]

# ---------------------------------------------------------------- leaf blocks
[library]
schematic = "cells/{cell}.spice"
bench     = "startup"
reason    = "an analog block with no logic; the short benches below hold it at the crossed corners"
cells     = ["bias", "phase_detector", "ota", "storage_array", "phase_shifter", "cml_buffer"]

# ---------------------------------------------------------------- crossed corners
[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "ff_low_hot"
process = "ff"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "fs"
process = "fs"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ss_rc_low"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

# ---------------------------------------------------------------- benches
[[bench]]
name    = "startup"
deck    = "benches/startup.sp"
post    = "/usr/bin/python3 benches/startup_post.py"
minutes = 1

[[bench]]
name    = "offset"
deck    = "benches/offset.sp"
post    = "/usr/bin/python3 benches/offset_post.py"
minutes = 1

[[bench]]
name    = "window"
deck    = "benches/window.sp"
post    = "/usr/bin/python3 benches/window_post.py"
minutes = 2

[[bench]]
name    = "array"
deck    = "benches/array.sp"
minutes = 1

[[bench]]
name    = "shifter"
deck    = "benches/shifter.sp"
post    = "/usr/bin/python3 benches/shifter_post.py"
minutes = 2

[[bench]]
name    = "droop"
deck    = "benches/droop.sp"
post    = "/usr/bin/python3 benches/droop_post.py"
minutes = 2

[[bench]]
name    = "follower"
deck    = "benches/follower.sp"
post    = "/usr/bin/python3 benches/follower_post.py"
minutes = 3

# ---------------------------------------------------------------- bias
[[spec]]
name   = "bias_startup"
figure = "startup.time_us"
max    = 5
unit   = "us"
about  = "self-biased reference start-up on a fast and a slow supply ramp"

[[spec]]
name   = "follower_vcm"
figure = "follower.vcm_overshoot_pct"
max    = 20
unit   = "%"
about  = "VCM follower overshoot after a small current step at its load"

[[spec]]
name   = "follower_vpre"
figure = "follower.vpre_overshoot_pct"
max    = 20
unit   = "%"
about  = "preset-level follower overshoot after a small current step at its load"

# ---------------------------------------------------------------- detector and OTA
[[spec]]
name   = "offset_nominal"
figure = "offset.offset_deg"
max    = 2
unit   = "deg"
about  = "detector-plus-OTA null offset at 200 mV feedback, no mismatch"

[[spec]]
name   = "offset_null"
figure = "offset.null_deg"
min    = -0.5
max    = 0.5
unit   = "deg"
about  = "signed null of the detector and OTA at 200 mV feedback, no mismatch"

[[spec]]
name   = "window_low"
figure = "window.low_v"
max    = 0.30
unit   = "V"
about  = "OTA writes an entry down to the bottom of the write window"

[[spec]]
name   = "window_high"
figure = "window.high_v"
min    = 0.75
unit   = "V"
about  = "OTA writes an entry up to the top of the write window"

[[spec]]
name   = "enable_charge"
figure = "window.en_on_charge_fc"
max    = 50
unit   = "fC"
about  = "charge the OTA enable edge puts on the bus"

# ---------------------------------------------------------------- storage
[[spec]]
name   = "array_pattern"
figure = "array.read_fail_count"
max    = 0
unit   = "count"
about  = "entries of a written pattern read back more than 2 mV off"

[[spec]]
name   = "hold_droop"
figure = "droop.phase_deg"
max    = 1
unit   = "deg"
about  = "phase drift of a deselected entry in 20 us"

# ---------------------------------------------------------------- phase shifter
[[spec]]
name   = "shifter_range"
figure = "shifter.range_deg"
min    = 45
unit   = "deg"
about  = "phase shifting range on each side of centre, at the CML buffer output"

[[spec]]
name   = "shifter_amplitude"
figure = "shifter.amp_var_db"
max    = 3.5
unit   = "dB"
about  = "amplitude variation at the CML buffer output across +-45 deg"
