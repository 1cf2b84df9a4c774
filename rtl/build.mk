# rtl: filled in with the rtl sources
