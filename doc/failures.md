# Design failures

Each entry is a failure met while designing, with its cause and the fix taken.

## Step generator

- buffer_n had 14 degrees of phase margin at code 7. The right-half-plane zero of the Miller capacitor sat against a weak output transconductance. We added a 6 kOhm nulling resistor and raised the output load current.
- Loop gain at code 1 was 55 dB at the hot corners. The output PMOS was in strong-inversion triode with 19 mV across it, so the second stage lost 17 dB. The device was widened to 600/0.35 so that it runs near weak inversion with a 20 uA load.
- The wide output device then cut the code-7 phase margin to 30 to 40 degrees, because its gate capacitance weakened the pole splitting. The pair current was halved and the Miller capacitor raised to 3 pF.
- First-stage gain fell to 70 dB after the pair current was halved. The cascode bias branch moved with it and pushed the bottom mirror into triode. The bias branch and its resistor (80 kOhm) were resized.
- buffer_n lost gain at ff_hot because the PMOS cascode left saturation. Wider top sources and cascodes lowered their saturation voltage.
- buffer_p had 54 dB of loop gain at sf_hot, because the fold current sinks were near saturation. They were lengthened to 24/8 with 16/2 cascodes.
- The step was 0.86 mV low at code 7. The ladder's middle transmission gate (4/8 um) had about 1.9 kOhm on-resistance with only 0.9 V of drive. It was widened to 24/48 um.
- A bench parameter named `ln` clashed with ngspice's ln() function and was renamed.
