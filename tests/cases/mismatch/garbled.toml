name = "garbled"

[[spec]]
name = "switching_yield"
figure = "switching.switched"
min = 1
samples 300
