# rodivo_tap_1 closes the guard-ringed rows at both ends (end cap) and ties them inside
# long rows; the rows are cut around macros and blockages first.
cut_rows
tapcell \
  -tapcell_master $::env(RODIVO_TAP_CELL) \
  -endcap_master $::env(RODIVO_TAP_CELL) \
  -distance $::env(RODIVO_TAP_DISTANCE)
