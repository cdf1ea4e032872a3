# DC deck through the drivers

The dac bench's DC deck and the model bench's transistor sweep hold dac_path alone. They drive each gate-line pair from a B-source at 0 V or vdd and hold ib_pre at 0.6 V, where the DAC has the drivers cell and the preamp. That is a stand-in between the IP's blocks, and it stands open in signoff/pending (dc_deck_drivers).

We built the dac bench's DC deck on dac_core, with one logic-level source for each input of the drivers and the comparator parked as the logic leaves it after calibration (strobe high, sample and az low). In a scratch run at tt sample 1 it took about 1630 s of CPU time, against about 12 s for the dac_path deck in CI at 2a6bbf1. The cause found in those scratch runs is this. A make-before-break driver that switches leaves a node in its NAND stack that only leakage defines, and Newton walks that node back in small steps. Where a leg of 8 LSB or more switches, the sweep's continuation from the last code fails and the point restarts with gmin and source stepping. The op-amp bench showed the same thing: with the drivers in the circuit, a code change failed the sweep's Newton step from the last solution even with 1000 iterations allowed.

Eight dac runs and eight model runs at that cost would add about 7 core-hours to CI, whose budget is 3, so the decks were not changed. The figures of the new deck (INL, DNL, gain error, repeat check) were not compared with the old deck's, because that run did not finish. Scratch runs with other orderings of the codes and other options were made as well. Their results were not read in full, and none of them was committed.
