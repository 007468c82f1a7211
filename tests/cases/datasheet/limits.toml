kind = "analog"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"
about = "gain at 1 MHz"
