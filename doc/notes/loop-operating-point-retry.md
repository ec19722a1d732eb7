# Loop decks: the operating point fails one way or the other

Skipping the operating point's first Newton iteration (`noopiter`) was needed for the whole loop at tt, but made the held run at STEP 1 fail at ff, where the plain iteration converges.

Fix: a loop deck whose operating point fails is run once more with the other method. Only that failure is retried, and a second failure stops the bench.
