// Harness decks
