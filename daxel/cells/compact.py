# ------------------------------------------------------------------------------
# compact.py : row frame and device widths of the compact recipes
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Rows, contacts and wiring levels (um)
# ------------------------------------------------------------------------------
# The rows sit at the well rules (NW.d, NW.c), so the channel holds one Metal1 track (C) and
# every gate crosses 0.62 um of field. B2 and P1 run over the rows and pass the rail columns;
# B1 and P2 take pads. HIGH is the Metal2 track of the core node that drops to its contacts.
PITCH = 0.38
ROWS = (1.44, 2.06)
CONTACT_SIDE = "channel"
RAIL_REACH = True
LEVELS = [("B1", 0.53), ("B2", 0.90), ("N", 1.29), ("C", 1.75),
          ("P", 2.21), ("P1", 2.80), ("P2", 3.18)]
HIGH = 2.75

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
INV = dict(wn=0.50, wp=0.70)
TG = dict(wn=0.40, wp=0.70)
MF = dict(wn=0.30, wp=0.50)
PASS = dict(wn=0.30, wp=0.30)
OUT = dict(wn=0.30, wp=0.30)

# Input inverters of daxel_fa_1, widened for the flip row and trimmed to the energy row. A takes
# its pad on B1, which limits its nMOS to 0.69 um, and B takes its pad in the channel.
INV_A = dict(wn=0.62, wp=0.90)
INV_B = dict(wn=0.72, wp=0.90)
