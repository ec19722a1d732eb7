# Divider: start state and held nodes

Holding an initial-condition node exactly at VDD made the operating point report a singular matrix at ss, and holding the first- and second-stage flip-flop nodes as well did the same. Under `uic` the held values were not kept at all: the prescaler's q1 sat at 0.27 V at t = 0, PRE_OUT rose, and DIV rose before the first PRE_IN edge.

Fix: start from the operating point, hold only the flip-flop outputs, 1 mV inside the rails, and start with PRE_IN low. The first DIV edge then follows the first PRE_IN edge, and the first DIV period is exactly N (div_count).
