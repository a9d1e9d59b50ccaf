[[spec]]
name = "step1_470"
figure = "ac.step1_470_db"
min = 5
max = 7
unit = "dB"
