[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = sixty
about = "Open-loop gain"
