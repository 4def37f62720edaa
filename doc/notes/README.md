# Design notes

Each note records one design failure met while building the column, with its cause and its fix, or a design round with its recorded attempts. Figures marked as coming from a scratch deck were made with throwaway decks and folders that are not kept in the repository; the benches under benches/ are the ones that sign-off runs.
