# datasheet test rows
[[spec]]
name = "conversion_gain"
figure = "chain.cg_db"
min = 6
unit = "dB"

[[spec]]
name = "conversion_gain_mismatch"
figure = "chain.cg_db"
min = 6
unit = "dB"
samples = 3
corners = ["tt"]

[[spec]]
name = "input_compression"
figure = "chain_p1db.compression_db"
max = 1
unit = "dB"

[[spec]]
name = "power"
figure = "chain.power_mw"
max = 35
unit = "mW"
corners = ["tt"]

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -16
unit = "dBm"
stretch = true
