"""Command benches: runs of plain decks from benches/ chained under one signoff corner."""
