DACQ power-up and power-down: one channel, supplies from benches/powerup.py
.include spad.sp
.include ../cells/dacq_channel.sp
.include channel_fixture.sp
xspad cath anode trig dacq_spad
vanode anode 0 {vq-24}
