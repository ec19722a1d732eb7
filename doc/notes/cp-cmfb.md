# Pump: common-mode feedback errors

One CMFB sense pair for both outputs read the +-0.125 V differential swing as common mode, and the sinks came out about 30% weak. With the fixed feed at 15/16 of the sink reference, the common mode then settled 80 mV low.

Fix: one sense pair for each output, and a fixed feed of 9/16 with a full-size tail.
