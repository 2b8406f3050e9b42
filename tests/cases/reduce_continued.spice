+ w=1 l=0.15
* reduce_continued.spice   A continuation with no line before it
