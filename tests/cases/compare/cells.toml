[ul_tst_1]
ports = ["X", "Y", "BIN", "VGND", "VNB", "VPB", "VPWR", "BOUT", "D"]
function = { BOUT = "(!X&Y) | (!X&BIN) | (Y&BIN)", D = "X ^ Y ^ BIN" }
kit = ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1"]
