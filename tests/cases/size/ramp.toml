# ------------------------------------------------------------------
# ramp.toml  ramp figures at TT for size tests without the oscillator
# ------------------------------------------------------------------
# Rounded from the sign-off run of commit 8f10599 at TT, 27 C, 3.3 V.

period_us         = 16.37
vth_v             = 0.6011
slope_v_per_us    = 0.04097
charge_current_na = 20.0
supply_current_ua = 0.296
mim_ff            = 484.8
segment_length_um = 150
