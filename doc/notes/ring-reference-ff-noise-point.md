# Ring reference: the model bench's jitter at ff broke on one noise point

With the follower at 104 fins, the model bench at ff (`signoff sim signoff/dahtex.toml model --corner ff` in a private copy of 6b946f6, schematic) gave a jitter of 9.07 ps at N = 25 against the row's 4 ps, where the same bench before the change gave 1.27 ps. At N = 20 and 28 the jitter stayed at 1.27 and 1.21 ps.

At N = 25 (band 29, ring current 1.56 mA) the ring's white noise at one of its bias points was 1.29e-17 A²/Hz, against 7.5e-22 at the other points of the same run and at the other N. The ring's figure of merit at N = 25 then read 144 dB against 165 dB. The change moved the ring's current at ff by 1.9%, and the other figures of the bench (floor_noise 3.36e-16 against 3.29e-16 per Hz) moved by a few percent. A single `.noise` point 17,000 times its neighbours looks like a fault of the run at that bias point, as at ff-passives-high in the note on the cold crossings' operating points, rather than of the ring or of the ring reference.

## Fix

None in the bench. The follower went to 112 fins, which also passed the starts in the note on the settle deck's start, and the model bench at ff then gave 1.27 ps (floor_noise 3.36e-16 per Hz). The model bench should still reject or repeat a noise point that stands far above its neighbours rather than integrate it, because the next small change can land on such a point again. That bench is outside the ring reference and was not changed here.
