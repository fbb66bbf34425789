* run at fast_hot
.temp 125
