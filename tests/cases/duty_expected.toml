# Expected stress duty of named devices, summed by hand from the state table of each cell.
#
# DFFHQNx1_ASAP7_75t_R, read from its kit netlist: M0/M12 invert CLK onto net 4 (CLK low gives 4 high)
# and M1/M13 invert net 4 onto net 6. The master node is net 8: !D while CLK is low, else the inverse of
# the stored D. M6/M18 drive net 7 from net 8. The slave node is net 10, which always holds the stored
# D, and M10/M22 (net 9) and M11/M23 (QN) invert it. M7 (gate on 6) and M19 (gate on 4) pass net 7 to
# net 10 while CLK is high, when both ends sit at the stored D.
# With clock duty c and signal probability p (the stored D is high with probability p):
#   M10, M11 (NFET, gate on 10): p           M22, M23 (PFET, gate on 10): 1 - p
#   M6 (NFET, gate on 8): (1-c)(1-p) + c(1-p) = 1 - p     M18 (PFET, gate on 8): p
#   M7 (NFET, CLK high and stored D low): c(1-p)          M19 (PFET, CLK high and stored D high): c p
#   M0 (NFET, gate on CLK): c    M12 (PFET, gate on CLK): 1 - c
#   M1 (NFET, gate on 4): 1 - c  M13 (PFET, gate on 4): c
# The clock duty of 0.2 makes clock duty read as 1 - clock duty fail, and Sp 0.99 makes Sp read as
# 1 - Sp fail.

[[case]]
cell = "DFFHQNx1_ASAP7_75t_R"
signal_probability = 0.99
clock_duty = 0.2
duty = {M10 = 0.99, M11 = 0.99, M22 = 0.01, M23 = 0.01, M6 = 0.01, M18 = 0.99, M7 = 0.002, M19 = 0.198, M0 = 0.2, M12 = 0.8, M1 = 0.8, M13 = 0.2}

[[case]]
cell = "DFFHQNx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
duty = {M10 = 0.5, M11 = 0.5, M22 = 0.5, M23 = 0.5, M6 = 0.5, M18 = 0.5, M7 = 0.25, M19 = 0.25, M0 = 0.5, M12 = 0.5, M1 = 0.5, M13 = 0.5}
