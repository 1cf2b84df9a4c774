# CTLE stage peaked too little

The first ctle_stage (96-fin pair, 460 ohm degeneration) gave only 6.4 dB of peaking a stage, short of the 6 to 14 dB range over two stages with room for the corners.

**Cause.** With 1 + gm R/2 near 2 the degeneration could not set a DC loss deep enough for the zero to recover.

**Fix.** A 192-fin slvt pair at about 2.2 uA per fin and 800 ohm of degeneration (1 + gm R/2 near 4.5) give 10.3 dB a stage at -1.8 dB DC gain.
