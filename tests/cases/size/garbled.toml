limits = "signoff/xband_source.limits.toml"

[source
pin_dbm = 0.0
band_ghz = [4.0, 6.0
