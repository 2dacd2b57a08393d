# ----------------------------------------------------------------------------
# model_cases.toml : cases of the loop model, run at every corner
# ----------------------------------------------------------------------------
# error is the frequency error that a residual start leaves (the fine step
# leaves less than one count in 128); after_refs is the reference edge after
# power-on at which the reference stops; cycles is the length of a locked run
# in the tracking gear.

[[case]]
name    = "cold_175"
kind    = "cold"
ref_mhz = 175
seed    = 11

[[case]]
name    = "cold_250"
kind    = "cold"
ref_mhz = 250
seed    = 12

[[case]]
name    = "cold_275"
kind    = "cold"
ref_mhz = 275
seed    = 13

[[case]]
name    = "residual_175_fast"
kind    = "residual"
ref_mhz = 175
error   = 0.0077
seed    = 21

[[case]]
name    = "residual_175_slow"
kind    = "residual"
ref_mhz = 175
error   = -0.0077
seed    = 22

[[case]]
name    = "residual_275_fast"
kind    = "residual"
ref_mhz = 275
error   = 0.0077
seed    = 23

[[case]]
name    = "residual_275_slow"
kind    = "residual"
ref_mhz = 275
error   = -0.0077
seed    = 24

[[case]]
name    = "false_lock_250"
kind    = "false_lock"
ref_mhz = 250
error   = 0.025
seed    = 31

[[case]]
name    = "loss_in_lock_250"
kind    = "loss_in_lock"
ref_mhz = 250
seed    = 41

[[case]]
name       = "loss_in_search_175"
kind       = "loss_in_search"
ref_mhz    = 175
after_refs = 40
seed       = 42

[[case]]
name       = "loss_in_search_275"
kind       = "loss_in_search"
ref_mhz    = 275
after_refs = 40
seed       = 43

[[case]]
name    = "loss_at_power_on"
kind    = "loss_at_power_on"
ref_mhz = 275
seed    = 44

[[case]]
name    = "cannot_land_120"
kind    = "cannot_land"
ref_mhz = 120
seed    = 51

# A million tracking cycles from a locked start, with no loss of lock

[[case]]
name    = "locked_175"
kind    = "locked"
ref_mhz = 175
cycles  = 1_000_000
seed    = 61

[[case]]
name    = "locked_275"
kind    = "locked"
ref_mhz = 275
cycles  = 1_000_000
seed    = 62
