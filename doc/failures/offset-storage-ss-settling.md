# Storage resets settling short at ss_cold

With 2 pF shifters, the trial copy of the mx2_gain bench at ss_cold with 8 samples gave an input-referred offset of 0.03 to 0.15 LSB but a gain error of 0.34 % to 0.42 % in every sample, against 0.02 % at tt. The same samples with the plain reset (the same trial deck with the plain reset) gave 0.22 % to 0.27 %, and the product's mx2_gain gave 0.24 % and 0.27 % on its first two ss_cold samples, so most of it was there before the storage.

The first storage sample run directly with ngspice at tclk = 500 ns gave 0.009 % at worst, which shows a settling error. In P1 and P3 the storage loop closes through the shifter and a small transmission gate at 0.9 V, where the lvt devices have little overdrive at 1.62 V and -40 C, and at 4 MHz it does not settle to the accuracy that the doubling needs. The trial was left at this point. Wider or bootstrapped output switches in the storage loop were not tried.

The trial cells and decks were copies of the S/H, the doubler and the mx2_gain bench, kept out of the product. Every trial deck, plain and storage alike, still carried the test-bus pins selected onto Y2 through the small bus switches into 10 pF, before the pins were isolated by 400 kohm. That load alone had raised the gain error of the product's bench to 0.026 % at tt, so the ss_cold figures above hold that load as well, and the storage reset should be tried again on the isolated bus before it is judged.
