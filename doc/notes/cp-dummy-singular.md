# Pump: dummy switch with both ends on one node

A dummy switch with its source and drain on the same node made the operating point singular.

Fix: each dummy's far end sits on a small net of its own, with its wire load.
