# small limits file for the results tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 10
unit = "uA"
corners = ["tt"]
about = "supply current in each mode"

[[spec]]
name = "emg_gain"
figure = "ac_emg.gain_db"
min = 32.5
max = 35.5
unit = "dB"

[[spec]]
name = "emg_band_edge_trimmed"
figure = "trim.fc_emg_hz"
min = 1700
max = 2300
unit = "Hz"
samples = 3
corners = [
    "tt",
    "slow",
]

[[spec]]
name = "model_agreement"
figure = "model.fc_error_pct"
max = 5
unit = "%"

[[spec]]
name = "cmrr_50hz"
figure = "cmrr.cmrr_db"
min = 80
stretch = true
unit = "dB"
