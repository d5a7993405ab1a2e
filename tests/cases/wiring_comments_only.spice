* wiring_comments_only: a title and nothing else
