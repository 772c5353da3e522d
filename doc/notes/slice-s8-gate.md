# Slice output switch S8 stuck on in 2:1

The slice bench at tt with ratio 2 and 0.42 V drew 38 uA from the held output instead of delivering charge. At rest the top of CA sat at 0.69 V instead of VIN, and the gate of S8 stayed near 0 V, so the output was shorted to VIN through S8 and S1.

The gate of S8 was driven by a cross-coupled level shifter supplied from w8, the well node that follows the higher of the CA top and VOUT. The well node has only a few femtofarads, and charging the S8 gate at the end of a transfer pulled it down to about 0.2 V. Once S8 was partly on, the top of CA stayed within a threshold of VOUT, neither well selector conducted, and the state held.

The level shifter was replaced by an inverter from VOUT. In a 3:1 transfer the top of CA reaches at most 2 VIN, within 0.1 V of VOUT, so a gate at VOUT keeps S8 off. The well selector now feeds only junction leakage.
