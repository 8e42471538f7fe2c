* ideal_models.lib: an empty model section for decks of ideal elements
.lib tt
.endl tt
