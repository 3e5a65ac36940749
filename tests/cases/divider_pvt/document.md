# Divider bench

## Offset over process, supply and temperature

<!-- BEGIN PVT TABLE: written by python3 -m sim.divider_pvt -->
<!-- END PVT TABLE -->

## Limits
