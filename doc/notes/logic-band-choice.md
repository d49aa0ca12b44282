# Band choice decided by counts too coarse to tell the nearer band

In the logic bench's band-gap sweep at tt (model, plant fitted to the schematic benches), the band
search kept band 16 for steps 1 to 10 and band 17 for 11 to 16, while band 17 was nearer from step 10
on. The check passed only because it allowed two coarse counts (125 MHz), which could not tell the
search from one that always keeps the band below.

## Cause

The two neighbours were compared with the binary search's own counts at /8 over 32 REF cycles,
62.5 MHz a count, each up to a count off. Adjacent band middles are 110 to 165 MHz apart near 5 GHz,
so the comparison was nearly blind. At ss, where bands are closer than two coarse counts, the kept
trial could even run above the target with the band below it nearer.

## Fix

After the binary search, the kept band is counted again at /4 over 128 REF cycles (7.8 MHz a count)
together with its neighbour on the target's side, and the nearer is kept. The nearer band is now
kept whenever the distances differ by more than 15.6 MHz, and the bench checks it to that. The two
counts add about 1.1 µs to the cold start, which is 5.25 to 5.36 µs in the logic bench.
