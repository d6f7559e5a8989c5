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

# DHLx1_ASAP7_75t_R, read from its kit netlist: M0/M8 invert CLK onto net 4 and M1/M9 invert net 4 onto
# net 6, so net 6 follows CLK. The input stage M2/M10 (gate on D) reaches net 8 through M3 (gate on 6)
# and M11 (gate on 4), so net 8 is !D while CLK is high. M6/M14 invert net 8 onto net 7 and M7/M15
# invert it onto Q. The feedback stage M5/M13 (gate on 7) drives net 8 through M4 (gate on 4) and M12
# (gate on 6) while CLK is low. Net 7 and Q hold the stored bit, net 8 its inverse.
# DLLx1_ASAP7_75t_SL has the same devices on the same nets, except that the clock gates of the two
# stages swap (M3 and M12 on net 4, M4 and M11 on net 6), so it is transparent while CLK is low.
# With clock duty c and signal probability p, the stored bit is D (high with p) while transparent and
# high with p while opaque, in either sense:
#   M5 (NFET, gate on 7): c p + (1-c) p = p          M13 (PFET, gate on 7): 1 - p
#   M6, M7 (NFET, gate on 8): c(1-p) + (1-c)(1-p) = 1 - p     M14, M15 (PFET, gate on 8): p
#   M0 (NFET, gate on CLK): c    M8 (PFET, gate on CLK): 1 - c
#   M1 (NFET, gate on 4): 1 - c  M9 (PFET, gate on 4): c
# M3, M4, M11 and M12 are not named. Each sits in a stack whose inner node (10, 12, 13 or 11) floats
# when both devices of the stack are off and sits a threshold away from the rail when only the other
# one is off, so its stress rests on that node and not on a logic level.
# The latch sense does not change these sums. A latch read with the wrong sense fails the check anyway,
# because its transparent states are not reached.

[[case]]
cell = "DHLx1_ASAP7_75t_R"
signal_probability = 0.99
clock_duty = 0.2
duty = {M5 = 0.99, M13 = 0.01, M6 = 0.01, M7 = 0.01, M14 = 0.99, M15 = 0.99, M0 = 0.2, M8 = 0.8, M1 = 0.8, M9 = 0.2}

[[case]]
cell = "DHLx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
duty = {M5 = 0.5, M13 = 0.5, M6 = 0.5, M7 = 0.5, M14 = 0.5, M15 = 0.5, M0 = 0.5, M8 = 0.5, M1 = 0.5, M9 = 0.5}

[[case]]
cell = "DLLx1_ASAP7_75t_SL"
signal_probability = 0.99
clock_duty = 0.2
duty = {M5 = 0.99, M13 = 0.01, M6 = 0.01, M7 = 0.01, M14 = 0.99, M15 = 0.99, M0 = 0.2, M8 = 0.8, M1 = 0.8, M9 = 0.2}

[[case]]
cell = "DLLx1_ASAP7_75t_SL"
signal_probability = 0.5
clock_duty = 0.5
duty = {M5 = 0.5, M13 = 0.5, M6 = 0.5, M7 = 0.5, M14 = 0.5, M15 = 0.5, M0 = 0.5, M8 = 0.5, M1 = 0.5, M9 = 0.5}

# DFFHQNx3_ASAP7_75t_L, read from its kit netlist, has the DFFHQNx1 nets with its PFETs numbered
# from M14 and three output stages: M0/M14 invert CLK onto net 4, M1/M15 invert net 4 onto net 6,
# M6/M20 drive net 7 from the master node 8, M7 (gate on 6) and M21 (gate on 4) pass net 7 to the
# slave node 10, and M10/M24 (net 9) and M11 to M13 with M25 to M27 (QN) invert net 10.
#   M10 to M13 (NFET, gate on 10): p     M24 to M27 (PFET, gate on 10): 1 - p
#   M6 (NFET, gate on 8): 1 - p          M20 (PFET, gate on 8): p
#   M7 (NFET): c(1-p)                    M21 (PFET): c p
#   M0 (NFET, CLK): c   M14 (PFET, CLK): 1 - c   M1 (NFET, 4): 1 - c   M15 (PFET, 4): c

[[case]]
cell = "DFFHQNx3_ASAP7_75t_L"
signal_probability = 0.99
clock_duty = 0.2
duty = {M10 = 0.99, M11 = 0.99, M12 = 0.99, M13 = 0.99, M24 = 0.01, M25 = 0.01, M26 = 0.01, M27 = 0.01, M6 = 0.01, M20 = 0.99, M7 = 0.002, M21 = 0.198, M0 = 0.2, M14 = 0.8, M1 = 0.8, M15 = 0.2}

[[case]]
cell = "DFFHQNx3_ASAP7_75t_L"
signal_probability = 0.5
clock_duty = 0.5
duty = {M10 = 0.5, M11 = 0.5, M12 = 0.5, M13 = 0.5, M24 = 0.5, M25 = 0.5, M26 = 0.5, M27 = 0.5, M6 = 0.5, M20 = 0.5, M7 = 0.25, M21 = 0.25, M0 = 0.5, M14 = 0.5, M1 = 0.5, M15 = 0.5}
