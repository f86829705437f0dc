Title
.lib /some/where/models.lib tt
