[[spec]]
name = "emg_gain"
figure = "ac_emg.gain_db"
min 32.5
