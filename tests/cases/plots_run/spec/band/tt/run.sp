* run at tt
.temp 27
