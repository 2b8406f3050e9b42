* reduce_missing.spice   An include of a file that does not exist
.include reduce_absent.spice
