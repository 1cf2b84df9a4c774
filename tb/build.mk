# tb: filled in with the tb sources
