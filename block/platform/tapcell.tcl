# End caps at every row end

# Every row cell taps its own wells, so HVTAP_X1 goes only at the two ends of each row.
cut_rows -endcap_master HVTAP_X1
place_endcaps -left_edge HVTAP_X1 -right_edge HVTAP_X1
