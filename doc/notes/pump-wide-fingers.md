# Wide single fingers

Inverters with a 60 um single-finger PMOS held their outputs below 0.12 V at tt and 0.35 V input, with or without load, while the same inverter with 10 um fingers (m=6) reached the full input. A 10 um / 10 um inverter on the same PHI reached 0.39 V. The cause was not traced inside the model, but every device wider than 10 um is now drawn as 10 um fingers with m. The cross-coupled pump's 14 um and 15 um single fingers were not affected: split into two fingers, it gave 0.299 uA at slow_cold against 0.301 uA.
