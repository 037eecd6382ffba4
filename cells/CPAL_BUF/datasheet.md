## Circuit

CPAL_BUF is a complementary pass-transistor adiabatic buffer powered by its phase pin PHI. Provisional notes, to be replaced by the figures of the chain bench.
