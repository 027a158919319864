kind = "analog"

[[spec]]
name = "core_emg_gain"
figure = "ac_core.gain_db"
min = 32.5
max = 35.5
unit = "dB"
cell = "ingamp_core"
