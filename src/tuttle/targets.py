import math


def power_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def amplitude(dbm, load_ohm):
    """Peak differential amplitude that delivers `dbm` into `load_ohm`, from P = A^2/(2 R)."""
    return math.sqrt(2 * load_ohm * power_w(dbm))


def dut_vpp(pout_dbm=-20.0, load_ohm=100.0):
    """Differential peak-to-peak voltage at the DUT (thesis, section 3.4.1)."""
    return 2 * amplitude(pout_dbm, load_ohm)


def mixer_vpp(pout_dbm=-20.0, load_ohm=100.0, matching_loss_db=6.0):
    """Swing at the mixer load, ahead of the matching loss of the output followers."""
    return dut_vpp(pout_dbm, load_ohm) * 10 ** (matching_loss_db / 20)


def lo_amplitude(level_dbm=-1.0, load_ohm=100.0):
    """Peak differential LO amplitude at the quad bases for a level in dBm on 100 ohm."""
    return amplitude(level_dbm, load_ohm)


def source_emf(pin_dbm=0.0, source_ohm=100.0):
    """Peak differential EMF of a source of `source_ohm` whose available power is `pin_dbm`.

    A matched load receives half the EMF, so P = (E/2)^2/(2 R) and E = 2 sqrt(2 R P).
    """
    return 2 * amplitude(pin_dbm, source_ohm)


def window(pout_dbm=-20.0, below_db=1.0, above_db=4.0):
    """Output power aimed for at the weakest and at the strongest corner (R7)."""
    return pout_dbm - below_db, pout_dbm + above_db
