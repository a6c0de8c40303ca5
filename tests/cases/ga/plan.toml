# Planned sizes for the tests of the genetic algorithm, a copy of the first sizing of fc_ota
# with the boosters and MB8 of the first boosted hand sizes added,
# and a table of estimates beside the device tables, which the decoder must pass over
# Lengths, widths and finger widths in um
cell = "fc_ota"

[device.MIN1]  # input
w = 96
l = 1
finger_width = 6
fingers = 16

[device.MIN2]  # input
w = 96
l = 1
finger_width = 6
fingers = 16

[device.MTAIL]  # tail
w = 80
l = 1
finger_width = 4
fingers = 20

[device.MSRC1]  # source
w = 176
l = 1
finger_width = 8
fingers = 22

[device.MSRC2]  # source
w = 176
l = 1
finger_width = 8
fingers = 22

[device.MPC1]  # pcascode
w = 120
l = 0.5
finger_width = 10
fingers = 12

[device.MPC2]  # pcascode
w = 120
l = 0.5
finger_width = 10
fingers = 12

[device.MNC1]  # ncascode
w = 100
l = 2
finger_width = 10
fingers = 10

[device.MNC2]  # ncascode
w = 100
l = 2
finger_width = 10
fingers = 10

[device.MNM1]  # mirror
w = 14
l = 1
finger_width = 3.5
fingers = 4

[device.MNM2]  # mirror
w = 14
l = 1
finger_width = 3.5
fingers = 4

[device.MB1]  # bias
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MB2]  # bias
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MB3]  # bias
w = 8
l = 1
finger_width = 8
fingers = 1

[device.MB4]  # bias
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MB5]  # bias
w = 1.33
l = 1
finger_width = 1.33
fingers = 1

[device.MB6]  # bias
w = 8
l = 1
finger_width = 8
fingers = 1

[device.MB7]  # bias
w = 0.42
l = 1
finger_width = 0.42
fingers = 1

[device.MGS1]  # booster_pair
w = 8
l = 0.5
finger_width = 4
fingers = 2

[device.MGR1]  # booster_pair
w = 8
l = 0.5
finger_width = 4
fingers = 2

[device.MGL1]  # booster_load
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGK1]  # booster_load
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGT1]  # booster_tail
w = 8
l = 1
finger_width = 8
fingers = 1

[device.MGN1]  # booster_tail
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGM1]  # booster_tail
w = 4
l = 1
finger_width = 4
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
w = 8
l = 0.5
finger_width = 4
fingers = 2

[device.MGR2]  # booster_pair
w = 8
l = 0.5
finger_width = 4
fingers = 2

[device.MGL2]  # booster_load
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGK2]  # booster_load
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGT2]  # booster_tail
w = 8
l = 1
finger_width = 8
fingers = 1

[device.MGN2]  # booster_tail
w = 4
l = 1
finger_width = 4
fingers = 1

[device.MGM2]  # booster_tail
w = 4
l = 1
finger_width = 4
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

[device.MB8]  # bias
w = 1
l = 2
finger_width = 1
fingers = 1

[estimates]
gain_db = 55.0
gbw_mhz = 120.0
