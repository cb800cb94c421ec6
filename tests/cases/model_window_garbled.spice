* control window
.param kwlo=0.45 kwhi=0.2
