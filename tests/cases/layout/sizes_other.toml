# Other finger counts and widths for the layout tests
cell = "fc_ota"

[device.MIN1]
w = 16
l = 0.4
finger_width = 2
fingers = 8

[device.MIN2]
w = 16
l = 0.4
finger_width = 2
fingers = 8

[device.MTAIL]
w = 30
l = 0.6
finger_width = 3
fingers = 10

[device.MSRC1]
w = 35
l = 0.8
finger_width = 3.5
fingers = 10

[device.MSRC2]
w = 35
l = 0.8
finger_width = 3.5
fingers = 10

[device.MPC1]
w = 24
l = 0.25
finger_width = 4
fingers = 6

[device.MPC2]
w = 24
l = 0.25
finger_width = 4
fingers = 6

[device.MNC1]
w = 15
l = 0.8
finger_width = 5
fingers = 3

[device.MNC2]
w = 15
l = 0.8
finger_width = 5
fingers = 3

[device.MNM1]
w = 21
l = 1.5
finger_width = 3
fingers = 7

[device.MNM2]
w = 21
l = 1.5
finger_width = 3
fingers = 7

[device.MB1]
w = 3
l = 0.6
finger_width = 3
fingers = 1

[device.MB2]
w = 6
l = 0.6
finger_width = 3
fingers = 2

[device.MB3]
w = 3.5
l = 0.8
finger_width = 3.5
fingers = 1

[device.MB4]
w = 3
l = 0.6
finger_width = 3
fingers = 1

[device.MB5]
w = 0.6
l = 0.13
finger_width = 0.3
fingers = 2

[device.MB6]
w = 7
l = 0.8
finger_width = 3.5
fingers = 2

[device.MB7]
w = 0.9
l = 2
finger_width = 0.9
fingers = 1

[device.MB8]
w = 1.5
l = 1.5
finger_width = 0.5
fingers = 3

[device.MGS1]
w = 9
l = 0.3
finger_width = 3
fingers = 3

[device.MGR1]
w = 9
l = 0.3
finger_width = 3
fingers = 3

[device.MGL1]
w = 5
l = 0.7
finger_width = 2.5
fingers = 2

[device.MGK1]
w = 5
l = 0.7
finger_width = 2.5
fingers = 2

[device.MGT1]
w = 7
l = 0.8
finger_width = 3.5
fingers = 2

[device.MGN1]
w = 9
l = 0.6
finger_width = 3
fingers = 3

[device.MGM1]
w = 9
l = 0.6
finger_width = 3
fingers = 3

[device.MGC1]
w = 3
l = 0.4
finger_width = 1.5
fingers = 2

[device.MGD1]
w = 3
l = 0.4
finger_width = 1.5
fingers = 2

[device.MGS2]
w = 9
l = 0.3
finger_width = 3
fingers = 3

[device.MGR2]
w = 9
l = 0.3
finger_width = 3
fingers = 3

[device.MGL2]
w = 5
l = 0.7
finger_width = 2.5
fingers = 2

[device.MGK2]
w = 5
l = 0.7
finger_width = 2.5
fingers = 2

[device.MGT2]
w = 7
l = 0.8
finger_width = 3.5
fingers = 2

[device.MGN2]
w = 9
l = 0.6
finger_width = 3
fingers = 3

[device.MGM2]
w = 9
l = 0.6
finger_width = 3
fingers = 3

[device.MGC2]
w = 3
l = 0.4
finger_width = 1.5
fingers = 2

[device.MGD2]
w = 3
l = 0.4
finger_width = 1.5
fingers = 2
