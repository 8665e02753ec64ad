# rows for the datasheet table test
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -5
max = 5
unit = "mV"

[[spec]]
name = "stretch_gain"
figure = "ac.gain_db"
min = 80
unit = "dB"
stretch = true
