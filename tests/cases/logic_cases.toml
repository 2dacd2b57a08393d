# ----------------------------------------------------------------------------
# logic_cases.toml : cases of the logic bench around the loop model
# ----------------------------------------------------------------------------
# parameters names the model bench's set (tests/cases/model_SET.toml);
# raw_offset_ps and trim_step_ps make the calibrating detector; error is the
# frequency error that a residual or false-lock start leaves, set in manual
# mode; after_refs counts reference edges from power-on (loss in search,
# reset in search) or from lock (loss in lock, phase jump); jump_ui is a
# reference phase jump in reference periods.

# Cold starts

[[case]]
name          = "cold_tt_175"
kind          = "cold"
expect        = "lock"
parameters    = "tt"
ref_mhz       = 175
seed          = 11
raw_offset_ps = 1.5

[[case]]
name          = "cold_tt_250"
kind          = "cold"
expect        = "lock"
parameters    = "tt"
ref_mhz       = 250
seed          = 12
raw_offset_ps = -2.5

[[case]]
name          = "cold_tt_275"
kind          = "cold"
expect        = "lock"
parameters    = "tt"
ref_mhz       = 275
seed          = 13
raw_offset_ps = 0.0

[[case]]
name          = "cold_ss_175"
kind          = "cold"
expect        = "lock"
parameters    = "ss"
ref_mhz       = 175
seed          = 14
raw_offset_ps = -4.0

[[case]]
name          = "cold_ss_250"
kind          = "cold"
expect        = "lock"
parameters    = "ss"
ref_mhz       = 250
seed          = 15
raw_offset_ps = 3.0

[[case]]
name          = "cold_ss_275"
kind          = "cold"
expect        = "lock"
parameters    = "ss"
ref_mhz       = 275
seed          = 16
raw_offset_ps = 4.0

[[case]]
name          = "cold_ff_175"
kind          = "cold"
expect        = "lock"
parameters    = "ff"
ref_mhz       = 175
seed          = 17
raw_offset_ps = 4.0

[[case]]
name          = "cold_ff_250"
kind          = "cold"
expect        = "lock"
parameters    = "ff"
ref_mhz       = 250
seed          = 18
raw_offset_ps = 0.8

[[case]]
name          = "cold_ff_275"
kind          = "cold"
expect        = "lock"
parameters    = "ff"
ref_mhz       = 275
seed          = 19
raw_offset_ps = -4.0

# Search that cannot land (R8)

[[case]]
name       = "cannot_land_120"
kind       = "cannot_land"
expect     = "search_fail"
parameters = "tt"
ref_mhz    = 120
seed       = 51

# Worst search residual, a band step plus a count, at the range ends (R2, R8)

[[case]]
name       = "residual_175_ss_fast"
kind       = "residual"
expect     = "lock"
parameters = "ss"
ref_mhz    = 175
error      = 0.0077
seed       = 21

[[case]]
name       = "residual_175_ff_slow"
kind       = "residual"
expect     = "lock"
parameters = "ff"
ref_mhz    = 175
error      = -0.0077
seed       = 22

[[case]]
name       = "residual_275_ss_slow"
kind       = "residual"
expect     = "lock"
parameters = "ss"
ref_mhz    = 275
error      = -0.0077
seed       = 23

[[case]]
name       = "residual_275_ff_fast"
kind       = "residual"
expect     = "lock"
parameters = "ff"
ref_mhz    = 275
error      = 0.0077
seed       = 24

# False lock on a wrong band (R2)

[[case]]
name       = "false_lock_250"
kind       = "false_lock"
expect     = "no_false_lock"
parameters = "tt"
ref_mhz    = 250
error      = 0.025
seed       = 31

# Reference loss (R10)

[[case]]
name       = "loss_in_lock_250"
kind       = "loss_in_lock"
expect     = "ref_lost"
parameters = "tt"
ref_mhz    = 250
seed       = 41

[[case]]
name       = "loss_in_search_175"
kind       = "loss_in_search"
expect     = "ref_lost"
parameters = "ss"
ref_mhz    = 175
after_refs = 40
seed       = 42

[[case]]
name       = "loss_in_search_275"
kind       = "loss_in_search"
expect     = "ref_lost"
parameters = "ff"
ref_mhz    = 275
after_refs = 40
seed       = 43

[[case]]
name       = "loss_at_power_on"
kind       = "loss_at_power_on"
expect     = "ref_lost"
parameters = "tt"
ref_mhz    = 275
seed       = 44

# Reset, registers, loss of lock

[[case]]
name       = "reset_in_search_250"
kind       = "reset_in_search"
expect     = "lock"
parameters = "tt"
ref_mhz    = 250
after_refs = 60
seed       = 61

[[case]]
name       = "registers_250"
kind       = "registers"
expect     = "registers"
parameters = "tt"
ref_mhz    = 250
seed       = 62

[[case]]
name       = "relock_250"
kind       = "phase_jump"
expect     = "relock"
parameters = "tt"
ref_mhz    = 250
after_refs = 128
jump_ui    = 0.3
seed       = 71

[[case]]
name       = "no_relock_250"
kind       = "phase_jump"
expect     = "stays_lost"
parameters = "tt"
ref_mhz    = 250
after_refs = 128
jump_ui    = 0.3
seed       = 72
