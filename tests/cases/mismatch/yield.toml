name = "yield"

[[spec]]
name = "switching_yield"
figure = "switching.switched"
min = 1
samples = 300
corners = ["slow"]
at = {temp = -40, vdd = 0.95, vddh = 3.6}
