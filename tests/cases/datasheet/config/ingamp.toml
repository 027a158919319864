include = "signoff/ingamp.limits.toml"

[spice]
options = "reltol=1e-4 rshunt=1e13"

[[cell]]
name = "ingamp_core"
ports = "inp inn outp outn vdd vss"

[[spec]]
name = "eog_gain_at_dc_limit"
figure = "ac_eog.gain_dc_limit_db"
stretch = true
unit = "dB"
at = {temp = [0, 70]}

[[bench]]
name = "ac_emg"
deck = "benches/ac_emg.sp"
