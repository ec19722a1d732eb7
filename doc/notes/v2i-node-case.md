# V2I: negative ring gain from a node name

The first V2I gave a negative Kvco.

Cause: a local node named `nceil` was the same net as the port `NCEIL`, because SPICE ignores case. The ceiling device was shorted and the bias core was loaded.

Fix: the local node is now `nlimit`.
