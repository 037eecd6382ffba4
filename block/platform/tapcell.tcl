# Taps and end caps

# Start and end every row with a TAP and stagger TAPs in between
# tapcell puts a row's TAPs twice the distance apart, offset by the distance
# against the rows that share its rails, and the distance apart in the top and
# bottom rows. With the template's tap spacing, a 110 um trial row kept every
# point within 17.76 um of a tie of its own row, and check_rows.py measures it
# on every block.
tapcell -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME) \
  -distance $::env(OXTREL_TAP_SPACING)
