title of a deck that includes itself
.include deck_loop.sp
.end
