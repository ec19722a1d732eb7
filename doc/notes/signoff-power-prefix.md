# Sign-off: the power figure read as a missing prefix

The first whole sign-off run failed the power row: 0.4978 mW against at most 20 mW was taken as a figure printed without its unit's prefix.

Cause: the loop really draws about 0.5 mW at tt (ring and V2I 0.33 mW, output buffer 0.085 mW, pump and CMFB 0.08 mW, divider 0.013 mW), far under the limit and under the 4.2 mW of the budget.

Fix: the loop bench lists `power_mw` under `as_printed`, which tells the sign-off that the figure is in mW as printed.
