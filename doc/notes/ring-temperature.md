# Ring: band centre follows temperature

In runs of the oscillator bench's deck with only the temperature changed (schematic, not among the committed benches), band 21 at the common mode (tt models, 0.7 V) runs at 5.34 GHz at -40 C, 6.235 GHz at 25 C and 7.34 GHz at 125 C, which is -14.4% and +17.7% against the wanted +-4%, and more than a band's +-8% of tuning. The ring's supply goes from 379 to 472 to 608 uA.

Cause: the beta multiplier's current rises with temperature, and the current-fed ring follows it.

Not fixed yet: the ring and floor currents need a reference that falls with temperature. The item stands on the open-items list.
