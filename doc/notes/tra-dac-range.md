# Offset DAC short of range at the fast corners

The first push-pull DAC reached only 77 to 90 mV at the TRA input at ff, against the 100 mV it needs.

**Cause.** Its PMOS switches ran at 20 uA a fin and dropped 0.18 V, and a 1:1 PMOS mirror gave only 0.6 to 0.8 of its current with 0.1 to 0.2 V across it, because of DIBL.

**Fix.** The sources are low-density pmos_slvt at 1.4 times the sinks, the PMOS switches run at 7 uA a fin, and each LSB is one fin. The range is now at least -111.8 to +108.8 mV at every corner.
