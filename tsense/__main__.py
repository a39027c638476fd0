from tsense.fit import main

main()
