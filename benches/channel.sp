DACQ channel: one photon after the power-up
.include channel_event.sp
.end
