# model: filled in with the model sources
