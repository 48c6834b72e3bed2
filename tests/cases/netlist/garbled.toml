[dsm_ota
tail_ua = 150
