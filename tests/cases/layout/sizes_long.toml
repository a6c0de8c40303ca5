# The committed sizes of fc_ota with MNC1 and MNC2 at 151 fingers of 0.69 um and
# MTAIL at 103 fingers, a sizing that drew a long cell in single rows
# Written by tests/cases/layout/make_sizes_long.py
# Lengths, widths and finger widths in um
cell = "fc_ota"

[device.MIN1]  # input
w = 165.92
l = 1
finger_width = 4.88
fingers = 34

[device.MIN2]  # input
w = 165.92
l = 1
finger_width = 4.88
fingers = 34

[device.MTAIL]  # tail
w = 1030
l = 2.5
finger_width = 10
fingers = 103

[device.MSRC1]  # source
w = 344
l = 1
finger_width = 8
fingers = 43

[device.MSRC2]  # source
w = 344
l = 1
finger_width = 8
fingers = 43

[device.MPC1]  # pcascode
w = 191.82
l = 0.5
finger_width = 8.34
fingers = 23

[device.MPC2]  # pcascode
w = 191.82
l = 0.5
finger_width = 8.34
fingers = 23

[device.MNC1]  # ncascode
w = 104.19
l = 0.35
finger_width = 0.69
fingers = 151

[device.MNC2]  # ncascode
w = 104.19
l = 0.35
finger_width = 0.69
fingers = 151

[device.MNM1]  # mirror
w = 18.8
l = 1
finger_width = 4.7
fingers = 4

[device.MNM2]  # mirror
w = 18.8
l = 1
finger_width = 4.7
fingers = 4

[device.MGS1]  # booster_pair
w = 10.45
l = 0.5
finger_width = 2.09
fingers = 5

[device.MGR1]  # booster_pair
w = 10.45
l = 0.5
finger_width = 2.09
fingers = 5

[device.MGL1]  # booster_load
w = 4
l = 1
finger_width = 2
fingers = 2

[device.MGK1]  # booster_load
w = 4
l = 1
finger_width = 2
fingers = 2

[device.MGT1]  # booster_tail
w = 16
l = 1
finger_width = 8
fingers = 2

[device.MGN1]  # booster_tail
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MGM1]  # booster_tail
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MGC1]  # booster_cascode
w = 2
l = 0.5
finger_width = 2
fingers = 1

[device.MGD1]  # booster_cascode
w = 2
l = 0.5
finger_width = 2
fingers = 1

[device.MGS2]  # booster_pair
w = 10.45
l = 0.5
finger_width = 2.09
fingers = 5

[device.MGR2]  # booster_pair
w = 10.45
l = 0.5
finger_width = 2.09
fingers = 5

[device.MGL2]  # booster_load
w = 4
l = 1
finger_width = 2
fingers = 2

[device.MGK2]  # booster_load
w = 4
l = 1
finger_width = 2
fingers = 2

[device.MGT2]  # booster_tail
w = 16
l = 1
finger_width = 8
fingers = 2

[device.MGN2]  # booster_tail
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MGM2]  # booster_tail
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MGC2]  # booster_cascode
w = 2
l = 0.5
finger_width = 2
fingers = 1

[device.MGD2]  # booster_cascode
w = 2
l = 0.5
finger_width = 2
fingers = 1

[device.MB1]  # bias
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MB2]  # bias
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MB3]  # bias
w = 16
l = 1
finger_width = 8
fingers = 2

[device.MB4]  # bias
w = 10
l = 2.5
finger_width = 10
fingers = 1

[device.MB5]  # bias
w = 2.08
l = 1
finger_width = 2.08
fingers = 1

[device.MB6]  # bias
w = 16
l = 1
finger_width = 8
fingers = 2

[device.MB7]  # bias
w = 4
l = 0.5
finger_width = 2
fingers = 2

[device.MB8]  # bias
w = 0.77
l = 2
finger_width = 0.77
fingers = 1
