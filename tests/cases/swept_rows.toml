# rows of one bench that sweep the input common mode and the temperature
[[spec]]
name = "gain_input_cm"
figure = "tune.gain_db"
min = 9
at = {vcm = [0.9, 1.1], temp = [-40, 85]}

[[spec]]
name = "ota_gbw"
figure = "ota.gbw_mhz"
min = 30
at = {temp = [-40, 85]}
