* run at slow_cold
.temp -40
