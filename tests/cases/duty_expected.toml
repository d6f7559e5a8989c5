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
# 1 - Sp fail. Cells without scan pins ignore the SE and SI probabilities, which every case gives all
# the same.

[[case]]
cell = "DFFHQNx1_ASAP7_75t_R"
signal_probability = 0.99
clock_duty = 0.2
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M10 = 0.99, M11 = 0.99, M22 = 0.01, M23 = 0.01, M6 = 0.01, M18 = 0.99, M7 = 0.002, M19 = 0.198, M0 = 0.2, M12 = 0.8, M1 = 0.8, M13 = 0.2}

[[case]]
cell = "DFFHQNx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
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
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M5 = 0.99, M13 = 0.01, M6 = 0.01, M7 = 0.01, M14 = 0.99, M15 = 0.99, M0 = 0.2, M8 = 0.8, M1 = 0.8, M9 = 0.2}

[[case]]
cell = "DHLx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M5 = 0.5, M13 = 0.5, M6 = 0.5, M7 = 0.5, M14 = 0.5, M15 = 0.5, M0 = 0.5, M8 = 0.5, M1 = 0.5, M9 = 0.5}

[[case]]
cell = "DLLx1_ASAP7_75t_SL"
signal_probability = 0.99
clock_duty = 0.2
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M5 = 0.99, M13 = 0.01, M6 = 0.01, M7 = 0.01, M14 = 0.99, M15 = 0.99, M0 = 0.2, M8 = 0.8, M1 = 0.8, M9 = 0.2}

[[case]]
cell = "DLLx1_ASAP7_75t_SL"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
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
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M10 = 0.99, M11 = 0.99, M12 = 0.99, M13 = 0.99, M24 = 0.01, M25 = 0.01, M26 = 0.01, M27 = 0.01, M6 = 0.01, M20 = 0.99, M7 = 0.002, M21 = 0.198, M0 = 0.2, M14 = 0.8, M1 = 0.8, M15 = 0.2}

[[case]]
cell = "DFFHQNx3_ASAP7_75t_L"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M10 = 0.5, M11 = 0.5, M12 = 0.5, M13 = 0.5, M24 = 0.5, M25 = 0.5, M26 = 0.5, M27 = 0.5, M6 = 0.5, M20 = 0.5, M7 = 0.25, M21 = 0.25, M0 = 0.5, M14 = 0.5, M1 = 0.5, M15 = 0.5}

# ICGx1_ASAP7_75t_R, read from its kit netlist: M0 (ENA) and M1 (SE) in parallel with M13 and M14 in
# series make net 5 = !(ENA + SE). M7/M20 invert CLK onto net 7. The latch node is net 9 (IQ): M2 (gate
# on 5) and M3 (gate on 7) with M15 (gate on 5) and M16 (gate on CLK) write !net5 into it while CLK is
# low, and M6/M19 invert it onto net 8, which M5 and M18 feed back while CLK is high. The NAND of CLK
# and net 9 is net 10 (M8 to M11 and M21 to M24), and M12/M25 invert it onto GCLK.
# With clock duty c, ENA high with p and SE high with e, net 9 is ENA + SE while CLK is low and holds
# the same function's value while CLK is high, so it is high with q = 1 - (1-p)(1-e) in both halves:
#   M6, M8, M11 (NFET, gate on 9): q        M19, M21, M24 (PFET, gate on 9): 1 - q
#   M5 (NFET, gate on 8): 1 - q             M18 (PFET, gate on 8): q
#   M2 (NFET, gate on 5): (1-p)(1-e)        M15 (PFET, gate on 5): q
#   M0 (NFET, ENA): p    M1 (NFET, SE): e    M14 (PFET, SE): 1 - e
#   M7 (NFET, CLK): c    M20, M22, M23 (PFET, CLK): 1 - c
#   M12 (NFET, gate on 10, high unless CLK and net 9 are both high): 1 - c q    M25 (PFET): c q
# M3, M4, M9, M10, M13, M16 and M17 sit in stacks whose inner node floats, and are not named. The
# third case, with SE high 0.25 of the time, fails an engine that gives the latch node Sp alone.

[[case]]
cell = "ICGx1_ASAP7_75t_R"
signal_probability = 0.99
clock_duty = 0.2
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M6 = 0.99, M8 = 0.99, M11 = 0.99, M19 = 0.01, M21 = 0.01, M24 = 0.01, M5 = 0.01, M18 = 0.99, M2 = 0.01, M15 = 0.99, M0 = 0.99, M1 = 0.0, M14 = 1.0, M7 = 0.2, M20 = 0.8, M22 = 0.8, M23 = 0.8, M12 = 0.802, M25 = 0.198}

[[case]]
cell = "ICGx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M6 = 0.5, M8 = 0.5, M11 = 0.5, M19 = 0.5, M21 = 0.5, M24 = 0.5, M5 = 0.5, M18 = 0.5, M2 = 0.5, M15 = 0.5, M0 = 0.5, M1 = 0.0, M14 = 1.0, M7 = 0.5, M20 = 0.5, M22 = 0.5, M23 = 0.5, M12 = 0.75, M25 = 0.25}

[[case]]
cell = "ICGx1_ASAP7_75t_R"
signal_probability = 0.6
clock_duty = 0.3
scan_enable_probability = 0.25
scan_data_probability = 0.5
duty = {M6 = 0.7, M8 = 0.7, M11 = 0.7, M19 = 0.3, M21 = 0.3, M24 = 0.3, M5 = 0.3, M18 = 0.7, M2 = 0.3, M15 = 0.7, M0 = 0.6, M1 = 0.25, M14 = 0.75, M7 = 0.3, M20 = 0.7, M22 = 0.7, M23 = 0.7, M12 = 0.79, M25 = 0.21}

# SDFHx1_ASAP7_75t_R, read from its kit netlist: M0/M16 invert CLK onto net 4 and M1/M17 invert net 4
# onto net 9. M14/M30 invert SE onto net 6. The scan mux pulls its output low through M3 (gate on 6)
# and M4 (D), or M2 (SE) and M5 (SI), and high through M19 (gate on 6) or M20 (D), then M18 (SE) or
# M21 (SI). M6 (gate on 4) and M22 (gate on 9) pass it into the master node, net 11, while CLK is low,
# so net 11 is the inverse of the selected input D or SI. M9/M25 invert net 11 onto net 10, and M8 and
# M24 (gate on 10) feed it back through M7 and M23 while CLK is high. M10 and M26 pass net 10 to the
# slave node, net 13, while CLK is high. M13/M29 invert net 13 onto net 12, whose M12 and M28 feed it
# back through M11 and M27 while CLK is low, and M15/M31 invert it onto QN.
# The stored bit is the selected input at the last edge, high with q = (1-e) p + e s for SE high with
# e and SI high with s. Net 13 holds it always. Net 10 holds it while CLK is high and shows the present
# selected input, high with the same q, while CLK is low:
#   M13, M15 (NFET, gate on 13): q     M29, M31 (PFET, gate on 13): 1 - q
#   M12 (NFET, gate on 12): 1 - q      M28 (PFET, gate on 12): q
#   M9 (NFET, gate on 11): 1 - q       M25 (PFET, gate on 11): q
#   M8 (NFET, gate on 10): q           M24 (PFET, gate on 10): 1 - q
#   M0 (NFET, CLK): c    M16 (PFET, CLK): 1 - c    M1 (NFET, gate on 4): 1 - c    M17 (PFET): c
#   M14, M2 (NFET, SE): e    M30 (PFET, SE): 1 - e    M3 (NFET, gate on 6): 1 - e    M19 (PFET): e
#   M20 (PFET, D, source on VDD): 1 - p
# M4 to M7, M10, M11, M18, M21 to M23, M26 and M27 sit in stacks or pass gates whose other end floats
# in some states, and are not named. At Sp 0.99 the slave devices M29, M28 and M31 take 0.01, 0.99 and
# 0.01; an engine that reads the stored bit as 1 - Sp gives 0.99, 0.01 and 0.99. The third case, with
# SE high 0.25 of the time and SI high 0.2, gives q = 0.725.

[[case]]
cell = "SDFHx1_ASAP7_75t_R"
signal_probability = 0.99
clock_duty = 0.2
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M13 = 0.99, M15 = 0.99, M29 = 0.01, M31 = 0.01, M12 = 0.01, M28 = 0.99, M9 = 0.01, M25 = 0.99, M8 = 0.99, M24 = 0.01, M0 = 0.2, M16 = 0.8, M1 = 0.8, M17 = 0.2, M14 = 0.0, M2 = 0.0, M30 = 1.0, M3 = 1.0, M19 = 0.0, M20 = 0.01}

[[case]]
cell = "SDFHx1_ASAP7_75t_R"
signal_probability = 0.5
clock_duty = 0.5
scan_enable_probability = 0.0
scan_data_probability = 0.5
duty = {M13 = 0.5, M15 = 0.5, M29 = 0.5, M31 = 0.5, M12 = 0.5, M28 = 0.5, M9 = 0.5, M25 = 0.5, M8 = 0.5, M24 = 0.5, M0 = 0.5, M16 = 0.5, M1 = 0.5, M17 = 0.5, M14 = 0.0, M2 = 0.0, M30 = 1.0, M3 = 1.0, M19 = 0.0, M20 = 0.5}

[[case]]
cell = "SDFHx1_ASAP7_75t_R"
signal_probability = 0.9
clock_duty = 0.3
scan_enable_probability = 0.25
scan_data_probability = 0.2
duty = {M13 = 0.725, M15 = 0.725, M29 = 0.275, M31 = 0.275, M12 = 0.275, M28 = 0.725, M9 = 0.275, M25 = 0.725, M8 = 0.725, M24 = 0.275, M0 = 0.3, M16 = 0.7, M1 = 0.7, M17 = 0.3, M14 = 0.25, M2 = 0.25, M30 = 0.75, M3 = 0.75, M19 = 0.25, M20 = 0.1}
