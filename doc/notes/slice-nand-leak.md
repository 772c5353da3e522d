# Slice output gate drivers leaking from VOUT into the top of CA

The 34-transistor slice first gave the S6, S7 and S8 gate drivers one shared pull-down device on the gate drive of the transfer side, with a branch to each gate. While the unit rests in 3:1 both R3 branches are on, so the S7 gate at VOUT was joined through two NMOS to the S6 gate, which its own driver holds at the top of CA and so at VIN. That path leaks from VOUT into VIN for the whole rest phase.

The S6 branch now pulls down through the S7 gate instead, by one NMOS gated by the transfer drive. The slice bench at tt, 3:1 and 0.32 V went from 66.0% to 66.8% per firing at the same device count, with the group line load raised from 30 to 45 fF in the same run. The S7 and S8 branches still share their pull-down, because both gates rest at VOUT and only one branch conducts at a time.
