# Weak tuning with the starving devices in triode

The first stage drew its current through starving devices at about 13 uA per fin. Their Vdsat was larger than the 0.1 V left between the virtual rails and the supplies, so they ran in triode. The rails then barely moved with vctrl, and a 47% change of the reference current gave only 21% of frequency.

You fix it by running the starving devices and their references at about 3 uA per fin (208 fins in each stage tail, 16 in each reference). They then saturate with 0.1 V across them and the frequency follows the current.
