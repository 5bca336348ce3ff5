# Bias and detector shared one enable

The first top level tied the bias block's en and the detector's en to one port. The loop bench holds the detector off until the reference is placed, and with the shared port that also turned the bias off. nbias fell to zero, the ring starved and ran at 1.7 GHz instead of 4 GHz, and vpreset sat at 1 mV.

You now have two ports on the top level. bias_enable powers the bias, and detector_enable is the detector's en, which the band search holds low while the ring and the preset run.
