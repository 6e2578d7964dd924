# M1 is 20 repeated instances of four fingers and M2 ten of five, so the bias copies each with whole
# instances at 1:10 and every instance carries its own RF gate network.
M1_INSTANCES, M1_FINGERS = 20, 4
M2_INSTANCES, M2_FINGERS = 10, 5

UNITS = {"m1": (M1_INSTANCES, M1_FINGERS), "m2": (M2_INSTANCES, M2_FINGERS)}
