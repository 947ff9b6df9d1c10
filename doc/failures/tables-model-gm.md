# Tables: model gm read high at short channels

## 1. Failure

The first gm/ID tables used the gm and gds that the model reports. A numerical derivative of the terminal current disagreed by up to 5 % for nfet_01v8 and 9 % for pfet_01v8 at L = 0.15 um in strong inversion.

## 2. Cause

The PDK's MOSFET subcircuits set nrs and nrd, so the diffusion resistance sits outside the intrinsic device. The model's gm is the intrinsic one and leaves the source degeneration out.

## 3. Fix

tables/make_tables.py now takes gm from the gate sweep of the terminal current and gds from two copies of each device with the drain 5 mV above and below VDD/2. At nfet_01v8, L = 0.15 um, VGS = VDS = 0.9 V, tt, a separate AC run gives gm/ID = 8.203 /V and gm/gds = 17.18, against 8.201 /V and 17.17 in the table.
