Duty bench: swapped-OTA fault not caught, and the swing at fast
===============================================================

The planted fault that swaps the duty OTA's inputs was not caught in CI. Under the fault, nine of
the ten mismatch samples at tt ran out of 48 to 52%. Sample 5, however, started close to the
point where the faulty loop balances, and it read 50.59% while still moving by 0.12 points between
the halves of its measured cycles. The post script refuses an unsettled run, and signoff counts a
row with a run that gives no figure as an error, not a catch.

Cause
   The bench starts the duty integrator at the nominal settled level and measures after 170 ns.
   A loop with the wrong sign leaves its balance point only slowly when it starts close to it.

Fix
   The duty deck estimates each measured run's duty and its move from the spine's mean voltage.
   A run inside 47 to 53% whose duty moves away from 50% by more than 0.08 points is run once more
   with 170 ns more settling. Sample 5 under the fault then reads 55.30%. Every clean run is as
   before. In signoff's fault check on a configuration holding only the duty bench and this
   fault, samples 5 and 7 were extended and read 55.30% and 36.35%, and no clean run was
   extended.

Open
   At fast the clean duty loop swings by about 0.2 points over hundreds of ns. A version of the
   check that also extended runs moving towards 50% made the clean 200 MHz run at fast fail the
   post script's settle check after 340 ns (a move of -0.120 points), where it passes after 170
   and 680 ns. The settle check at fast therefore passes by where the measured window falls on the
   swing. The swing's cause was not looked into.
