cell = "fc_ota"

[device.MIN1
w = 48
l = 0.5
