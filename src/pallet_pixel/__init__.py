"""pallet-pixel: layout primitives on klayout.db and the PFM stimulator pixel, SKY130."""
