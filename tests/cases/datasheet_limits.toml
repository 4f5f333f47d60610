kind = "analog"

[[corner]]
name = "tt_1v20_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_1v14_m40"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"

[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = 66
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 54
unit = "dB"
corners = ["ss_1v14_m40"]   # slow corner only
reason = "the model runs with slow-corner parameters"
about = "SNDR on the model"
