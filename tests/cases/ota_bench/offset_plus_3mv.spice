* Input offset of +3 mV for the ideal stand-in, included after it
.param ota_offset=3m
