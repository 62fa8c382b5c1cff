# Model bench crashed on a planted fault at fast

In the first sign-off run with the double-tail amplifier (commit f7f7e00) the planted fault replica_and_ports was not counted as caught. Its model bench failed at fast with "either crossing 1 of 0.66 not found", so model_record_closest had no value there, although it fell to 5.9 to 12.9 mV at typical, slow and fs.

With the fault, REF_AND falls at a one-cell rate. In the amplifier block one AND-mode case started on the wrong side, as every case does, and the amplifier decided for that same side, because its line and reference crossed during the integration after SAE. The block took the output's first edge after SAE as the decision time, found none, and stopped.

The amplifier block now leaves such a case out of the delay fit and prints the count as amplifier_unmoved. It fails if fewer than two cases of a mode, or no XOR output, moved. At fast the healthy design gives amplifier_unmoved = 0 and the same figures as before, and the faulty copy gives 1 with model_record_closest at 7.25 mV, below the 20 mV row (model bench at fast, this tree and a copy with the fault's patch).
