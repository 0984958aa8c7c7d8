# Model extraction of the detector from DC steps

The first extraction deck drove two peak detectors with steady currents, one stepped up by a quarter for the attack and one stepped down from 10 to 4 nA for the release. Neither gave a time constant. At tt the detector fed with 4 nA read 4.78 nA and kept climbing, to 6.80 nA after 77 ms, and the one stepped down to 4 nA rose from 11.7 to 12.7 nA instead of releasing, so the release measurement found no crossing.

Cause: with a steady input the attack comparator sits at its threshold and keeps charging the hold node in small amounts, so the held level creeps up by a few percent every ten milliseconds. A tone lets the comparator turn off between peaks, and then the hold node releases as designed.

Fix: the model bench takes every detector figure from the rectifier and detector driven by a 50 mVpk tone at VOUT (det.sp). The attack is the 63 % time of ln(iED) after the tone starts, and the release is the slope of ln(iED) over 2 to 24 ms after the tone stops. At tt the tone gives 188.8 ms of release (model bench, tt, schematic cells with the extracted VGA core), in line with the release bench's 110 to 143 ms at tt and ss_cold, which steps from 100 to 31.6 mVpk rather than to silence. Note that the creep remains in the detector itself: with a tone it adds about 2 % to iED between 20 and 30 ms after the tone starts.
