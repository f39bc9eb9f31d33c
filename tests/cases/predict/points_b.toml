# Block B's twelve sizing points of the prediction test (make predict, doc/prediction.rst).
# Each point is a choice of the sizer's search (wilgm.sizer.build): [base] with the point's own values over it.
# They spread over unit finger L and W of M1 and M2, the tied device's flavour and length, VCAS (MB's size,
# the sink and follower ratio k, the follower's width, IBIAS) and W2/W1. Each was chosen, from the sizer's
# prediction alone, with |Iout/Iin - 1| of at least 2 % at tt_27 and at fs_85, twice the plan's floor of 1 %,
# so that 25 % of it stands clear of simulator noise; W2/W1 is 1 except at p06 (33/30), p10 (15/16) and p12
# (12/10). The list was written before the first comparison with ngspice and is not to be swapped for points
# that agree better. Each point's comment gives the sizer's gain error when it was chosen (commit fa62a68).

# the built design's choice (design/mirror_b.json) with W2/W1 = 1
[base]
array_w = 2.0
array_l = 1.0
n1 = 20
n2 = 20
tied_model = "nfet_01v8_lvt"
tied_w = 5.0
tied_l = 0.35
n3 = 22
bias_w = 2.0
bias_l = 1.5
k = 2
follower_w = 5.0
follower_l = 0.8
nc = 10
bypass = {model = "nfet_01v8", w = 5.0, l = 4.0}
ibias_ua = 3.17


[[point]]
name = "p01"  # sizer at choice: Iout/Iin - 1 -6.51 % at tt_27, -7.17 % at fs_85
array_w = 1.0
array_l = 0.5
n1 = 40
n2 = 40
tied_model = "nfet_01v8_lvt"
tied_w = 5.0
tied_l = 0.35
n3 = 22

[[point]]
name = "p02"  # sizer at choice: Iout/Iin - 1 -8.07 % at tt_27, -13.20 % at fs_85
array_w = 2.0
array_l = 0.5
n1 = 16
n2 = 16
tied_model = "nfet_01v8"
tied_w = 4.0
tied_l = 0.5
n3 = 16

[[point]]
name = "p03"  # sizer at choice: Iout/Iin - 1 -4.69 % at tt_27, -6.29 % at fs_85
array_w = 4.0
array_l = 0.75
n1 = 10
n2 = 10
tied_model = "nfet_01v8_lvt"
tied_w = 2.0
tied_l = 0.5
n3 = 24
bias_l = 2.0

[[point]]
name = "p04"  # sizer at choice: Iout/Iin - 1 -4.95 % at tt_27, -9.67 % at fs_85
array_w = 5.0
array_l = 0.75
n1 = 8
n2 = 8
tied_model = "nfet_01v8"
tied_w = 5.0
tied_l = 0.75
n3 = 12
bias_l = 3.0

[[point]]
name = "p05"  # sizer at choice: Iout/Iin - 1 -5.27 % at tt_27, -10.15 % at fs_85
array_w = 2.0
array_l = 1.0
n1 = 20
n2 = 20
tied_model = "nfet_01v8"
tied_w = 5.0
tied_l = 1.0
n3 = 12
bias_l = 4.0

[[point]]
name = "p06"  # sizer at choice: Iout/Iin - 1 +4.56 % at tt_27, +3.72 % at fs_85
array_w = 1.0
array_l = 1.0
n1 = 30
n2 = 33
tied_model = "nfet_01v8_lvt"
tied_w = 4.0
tied_l = 0.75
n3 = 20
ibias_ua = 5.0

[[point]]
name = "p07"  # sizer at choice: Iout/Iin - 1 -3.05 % at tt_27, -3.75 % at fs_85
array_w = 4.0
array_l = 1.5
n1 = 12
n2 = 12
tied_model = "nfet_01v8_lvt"
tied_w = 4.0
tied_l = 0.75
n3 = 20
bias_l = 1.0
bias_w = 1.0

[[point]]
name = "p08"  # sizer at choice: Iout/Iin - 1 -4.42 % at tt_27, -10.45 % at fs_85
array_w = 5.0
array_l = 1.5
n1 = 8
n2 = 8
tied_model = "nfet_01v8"
tied_w = 2.0
tied_l = 0.75
n3 = 24
bias_l = 3.0
k = 3

[[point]]
name = "p09"  # sizer at choice: Iout/Iin - 1 -3.52 % at tt_27, -4.54 % at fs_85
array_w = 2.0
array_l = 2.0
n1 = 24
n2 = 24
tied_model = "nfet_01v8_lvt"
tied_w = 5.0
tied_l = 1.0
n3 = 8
bias_l = 2.0
follower_w = 2.0

[[point]]
name = "p10"  # sizer at choice: Iout/Iin - 1 -9.16 % at tt_27, -14.45 % at fs_85
array_w = 4.0
array_l = 2.0
n1 = 16
n2 = 15
tied_model = "nfet_01v8"
tied_w = 5.0
tied_l = 0.5
n3 = 10
bias_l = 3.0
ibias_ua = 6.0

[[point]]
name = "p11"  # sizer at choice: Iout/Iin - 1 -3.51 % at tt_27, -5.14 % at fs_85
array_w = 1.0
array_l = 1.5
n1 = 36
n2 = 36
tied_model = "nfet_01v8_lvt"
tied_w = 2.0
tied_l = 0.35
n3 = 24
bias_w = 1.125
k = 1
ibias_ua = 4.0

[[point]]
name = "p12"  # sizer at choice: Iout/Iin - 1 +9.74 % at tt_27, +2.19 % at fs_85
array_w = 5.0
array_l = 0.5
n1 = 10
n2 = 12
tied_model = "nfet_01v8"
tied_w = 4.0
tied_l = 0.5
n3 = 10
bias_l = 2.0
follower_w = 4.0
nc = 0
