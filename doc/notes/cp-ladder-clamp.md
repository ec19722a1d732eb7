# Pump: ladder top current off in hold

In the first cut of the current-fed ladder, the clamp on the top current's gate took holdb, so it held the top current off in hold instead of out of hold. The top tap sat only 6 mV above the middle one and the bottom current pulled the middle tap 34 mV low (bench/cp_tap.sp at tt).

Fix: the clamp's gate takes HOLD. The taps then sat at +48.5 and -51.6 mV at tt.
