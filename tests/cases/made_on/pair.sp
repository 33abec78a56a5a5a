pair: stand-in deck with two channels of the four-channel top
.include benches/supplies.inc
.include ip/channel_pair.sp
.end
