# Wire load

Hand-written text before the tables.

## Rows that fail at the doubled load

- `band_overlap` drops below its limit at the doubled load; the bands need more overlap.

## Tables

<!-- BEGIN TABLES: written by python3 -m sim.wire_load -->
No tables yet.
<!-- END TABLES -->

Hand-written text after the tables.
